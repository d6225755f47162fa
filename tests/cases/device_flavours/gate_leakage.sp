gate current of the input device in reset, integrated on a floating top plate
.lib $models/cornerMOSlv.lib mos_ff
.temp 85

* SUPPLIES
vdd vdd 0 0.9

* TOP PLATE
ctop g 0 1p
.ic v(g)=0.45

* INPUT DEVICE
x1 vdd g vdd vdd sg13_lv_pmos w=5u l=0.5u ng=4

.control
set num_threads=1
tran 10u 1m
meas tran vend find v(g) at=1m
.endc
.end
