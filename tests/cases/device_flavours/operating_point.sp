operating point of an lv NMOS at the gate voltage of the gm/Id table
.lib $models/cornerMOSlv.lib mos_tt
.temp 27

* SUPPLIES
vdrain d 0 0.45
vgate g 0 $gate

* DEVICE UNDER TEST
x1 d g 0 0 sg13_lv_nmos w=2u l=0.5u ng=2

.control
set num_threads=1
op
print @n.x1.nsg13_lv_nmos[ids]
print @n.x1.nsg13_lv_nmos[gm]
print @n.x1.nsg13_lv_nmos[gds]
.endc
.end
