* the balanced case with o1 and x2 each split into pieces, as parasitics = "rc" writes them; the totals are unchanged
.subckt comparator inp inn reset idle outp outn vdd vss
X0 o1 o2 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
X1 o2 o1 vss vss sg13_lv_nmos w=1u l=0.5u pre_layout=0
Rw0 o1 o1__n1 12.5
Rw1 x2 x2__n3 40
Cw0 o1 o2 2.5e-16
Cw1 o1__n1 o2 2.5e-16
Cw2 o1__n1 x1 1e-15
Cw3 o2 x2__n3 1e-15
Cw4 o1 vss 4.5e-15
Cw5 o1__n1 vss 4e-15
Cw6 o2 vss 8.5e-15
Cw7 x1 x2 3e-16
Cw8 vdd x1 1.87e-14
Cw9 vdd x2 9e-15
Cw10 vdd x2__n3 9.7e-15
Cw11 ap vss 5e-15
Cw12 an vss 5e-15
.ends comparator
