* a netlist with devices and no capacitor, as a schematic gives it
.subckt comparator inp inn reset idle outp outn vdd vss
xp5 o1 o2 x1 vdd sg13_lv_pmos w=1u l=0.5u ng=1
xp6 o2 o1 x2 vdd sg13_lv_pmos w=1u l=0.5u ng=1
xn1 o1 o2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xn2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends comparator
