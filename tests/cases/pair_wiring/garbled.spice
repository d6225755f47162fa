* a capacitor line with a value that is not a number
.subckt pair d1 d2 g1 g2 s b
Cw0 b d1 5.5e-16
Cw1 b d2 five
.ends
