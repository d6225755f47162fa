drain current of a minimum lv NMOS at the threshold of the threshold table
.lib $models/cornerMOSlv.lib mos_tt
.temp 27

* SUPPLIES
vdrain d 0 0.9
vgate g 0 $gate

* DEVICE UNDER TEST
x1 d g 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
set num_threads=1
op
let drain = -i(vdrain)
print drain
.endc
.end
