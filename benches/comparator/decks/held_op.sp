operating point of the comparator out of reset with its pair's drains held, for the devices' noise
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.temp $temp
.param vdd=$vdd
.include $comparator

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vidle idle 0 0
vlow low 0 0

* HELD CIRCUIT
* As in the noise bench, both inputs sit at the common mode and the drains are held half way to a typical trip.
vcm cm 0 $common_mode
xnoise cm cm low idle outp outn vdd vss comparator
vx1 xnoise.x1 hold1 0
vx2 xnoise.x2 hold2 0
vh1 hold1 0 $held
vh2 hold2 0 $held

* The released latch nodes float with the drains held, so every node gets a 10 TOhm path to ground.
.option reltol=1e-5 rshunt=1e13

.control
set num_threads=1
op
$prints
.endc
.end
