gate and drain capacitance from the imaginary part of the terminal current
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.temp $temp

* SUPPLIES
vdd vdd 0 $vdd

* DEVICES
$devices

.control
set num_threads=1
ac lin 1 $frequency $frequency
$measures
.endc
.end
