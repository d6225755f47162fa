* the balanced case with x2's capacitors to o2 and x1 moved to vss and its capacitor to vdd at zero
.subckt comparator inp inn reset idle outp outn vdd vss
X0 o1 o2 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
X1 o2 o1 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
Cw0 o1 o2 5e-16
Cw1 o1 x1 1e-15
Cw2 o2 vss 1e-15
Cw3 o1 vss 8.5e-15
Cw4 o2 vss 8.5e-15
Cw5 x1 vss 3e-16
Cw6 vdd x1 1.87e-14
Cw7 vdd x2 0
Cw8 ap vss 5e-15
Cw9 an vss 5e-15
.ends comparator
