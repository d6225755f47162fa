sampling switch on-resistance at a boosted gate and off current at the held node
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.temp $temp

* SUPPLIES
vdd vdd 0 $vdd

* SWITCHES ON
* The drain carries a 1 V AC source at 1 Hz on its DC bias, so the real part of its current is 1 / Ron at Vds = 0.
$switches

* SWITCHES OFF
$held

.control
set num_threads=1
op
$off_measures
ac lin 1 1 1
$on_measures
.endc
.end
