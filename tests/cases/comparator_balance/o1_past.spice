* o1 10.102 and o2 9.898 fF, x1 19.796 and x2 20.204 fF, ap 4.949 and an 5.051 fF: each pair 2.04 % apart
.subckt comparator inp inn reset idle outp outn vdd vss
X0 o1 o2 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
X1 o2 o1 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
Cw0 o1 o2 5e-16
Cw1 o1 x1 1e-15
Cw2 o2 x2 1e-15
Cw3 o1 vss 8.602e-15
Cw4 o2 vss 8.398e-15
Cw5 x1 x2 3e-16
Cw6 vdd x1 1.8496e-14
Cw7 vdd x2 1.8904e-14
Cw8 ap vss 4.949e-15
Cw9 an vss 5.051e-15
.ends comparator
