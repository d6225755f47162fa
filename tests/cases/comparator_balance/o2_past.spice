* o1 9.898 and o2 10.102 fF, x1 20.204 and x2 19.796 fF, ap 5.051 and an 4.949 fF: each pair 2.04 % apart
.subckt comparator inp inn reset idle outp outn vdd vss
X0 o1 o2 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
X1 o2 o1 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
Cw0 o1 o2 0.5f
Cw1 o1 x1 0.001p
Cw2 o2 x2 1e-15
Cw3 o1 vss 8.398f
Cw4 o2 vss 8.602F
Cw5 x1 x2 3E-16
Cw6 vdd x1 18.904f
Cw7 vdd x2 0.018496p
Cw8 ap vss 5.051f
Cw9 an vss 4.949e-15
.ends comparator
