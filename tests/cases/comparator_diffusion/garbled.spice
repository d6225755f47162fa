* a short case written for the diffusion reader
X0 x1 inn
