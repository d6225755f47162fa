gm/Id and intrinsic gain against current density, two drain voltages per device
.lib $models/corner$library.lib mos_$process
.temp $temp

* SUPPLIES
vdd vdd 0 $vdd
vgate g 0 0

* DEVICES
$devices

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vgate $start $stop $step
wrdata $output $vectors
.endc
.end
