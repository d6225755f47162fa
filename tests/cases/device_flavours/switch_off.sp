off current of an lv NMOS switch, integrated on the held node
.lib $models/cornerMOSlv.lib mos_ff
.temp 85

* SUPPLIES
vother other 0 0.2

* HELD NODE
chold held 0 1p
.ic v(held)=0.7

* SWITCH
x1 other 0 held 0 sg13_lv_nmos w=2u l=0.13u ng=1

.control
set num_threads=1
tran 10u 1m
meas tran vend find v(held) at=1m
.endc
.end
