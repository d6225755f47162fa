* d1 carries 1.0 fF, d2 1.2 fF, g1 2.0 fF and g2 2.0 fF
.subckt pair d1 d2 g1 g2 s b
Cw0 b d1 1e-15
Cw1 b d2 1.2f
Cw2 s g1 2e-15
Cw3 s g2 0.002p
.ends
