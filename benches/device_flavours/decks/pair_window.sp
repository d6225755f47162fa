common-source voltage of an lv PMOS input device against its current
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp

* SUPPLIES
vdd vdd 0 $vdd
vtail vtail 0 $tail_cm
vpair vpair 0 $pair_cm
vtaildrain taildrain 0 $tail_drain
vtrip trip 0 $trip

* TAIL CURRENT
* One swept reference sets every device's current through a current-controlled source of gain 1.
iref 0 reference 1n
vsense reference 0 0

* DEVICES
$devices

* Wide devices at ff 85 C conduct with almost no source-gate voltage, so the sources start near their gates.
.nodeset $nodesets

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc iref $low $high $step
wrdata $output $vectors
.endc
.end
