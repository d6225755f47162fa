drain current against gate voltage at a low and a full drain voltage
.lib $models/corner$library.lib mos_$process
.temp $temp

* SUPPLIES
vdd vdd 0 $vdd
$gate

* DEVICES
$devices

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vgate 0 $vdd $step
wrdata $output $vectors
.endc
.end
