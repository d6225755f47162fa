* a short case written for the diffusion reader, with no device
Cw0 x1 x2 1e-15
