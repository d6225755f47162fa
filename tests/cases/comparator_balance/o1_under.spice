* o1 10.098 and o2 9.902 fF, x1 20.196 and x2 19.804 fF, ap 5.049 and an 4.951 fF: each pair 1.96 % apart
.subckt comparator inp inn reset idle outp outn vdd vss
X0 o1 o2 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
X1 o2 o1 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
Cw0 o1 o2 5e-16
Cw1 o1 x1 1e-15
Cw2 o2 x2 1e-15
Cw3 o1 vss 8.598e-15
Cw4 o2 vss 8.402e-15
Cw5 x1 x2 3e-16
Cw6 vdd x1 1.8896e-14
Cw7 vdd x2 1.8504e-14
Cw8 ap vss 5.049e-15
Cw9 an vss 4.951e-15
.ends comparator
