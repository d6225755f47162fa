gate current of an lv PMOS input device in reset
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp

* SUPPLIES
vdd vdd 0 $vdd

* DEVICES
$devices

.control
set num_threads=1
op
$measures
.endc
.end
