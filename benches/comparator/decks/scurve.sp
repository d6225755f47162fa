comparator decisions at one input level with white noise sources, read once a period
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.temp $temp
.param vdd=$vdd
.include $comparator

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vidle idle 0 0

* RESET
* Reset is high at the operating point and rises again just after each multiple of the period, so the outputs
* stored on tran's grid (one step a period, interpolated) hold the decision before it.
vreset reset 0 pulse({vdd} 0 $release 20n 20n $low $period)

* INPUTS
vcm cm 0 $common_mode
vlevel level 0 $level
vnoise noise 0 dc 0 $input_noise
bip inp 0 v = v(cm) + (v(level) + v(noise)) / 2
bin inn 0 v = v(cm) - (v(level) + v(noise)) / 2

* DEVICE UNDER TEST
xdut inp inn reset idle outp outn vdd vss comparator

* SOURCES ACROSS THE NOISY DEVICES
$device_noise

* Decisions hang on tens of microvolts, so the tolerances are tightened. The bias branch's long devices need more
* Newton iterations per time point than ngspice's default. No step ceiling is set, because the corners of the noise
* sources bound the step already. A 10 ns ceiling gave the same 40 decisions at tt and at ff 85 C.
.option reltol=$reltol method=gear rshunt=1e13 itl4=100 interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran $period $stop
wrdata decisions.txt v(outp) v(outn)
.endc
.end
