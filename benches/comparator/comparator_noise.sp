comparator input-referred noise at the integration-phase operating point
.param dv=1m xmid=0.15 period=10u reset_time=3u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vidle idle 0 0
vlow low 0 0

* NOISE CIRCUIT
* The comparator is out of reset and its pair's drains are held at xmid, half way to a typical trip. The currents
* into the holds are turned into voltages by noiseless current-controlled sources.
vdiff diff 0 dc 0 ac 1
vcmn cmn 0 0.45
enp inpn cmn diff 0 0.5
enn innn cmn diff 0 -0.5
xnoise inpn innn low idle outpn outnn vdd vss comparator
vx1 xnoise.x1 hold1 0
vx2 xnoise.x2 hold2 0
vh1 hold1 0 {xmid}
vh2 hold2 0 {xmid}
hsense1 sense1 0 vx1 1
hsense2 sense2 0 vx2 1

* TRANSIENT CIRCUIT
* A second copy integrates from the reset state, for the window, the gain and the drains' capacitance.
vreset reset 0 pulse({vdd} 0 {reset_time} 20n 20n {period - reset_time - 40n} {period})
vcmt cmt 0 0.45
bip inpt 0 v = v(cmt) + dv / 2
bin innt 0 v = v(cmt) - dv / 2
xdut inpt innt reset idle outpt outnt vdd vss comparator
bgain gain 0 v = (v(xdut.x2) - v(xdut.x1)) / dv

* With the drains held the released latch nodes float, and at ss -40 C the solver then stops on a false bias point
* unless every node has a 10 TOhm path to ground (0.1 pA per volt).
.option reltol=1e-5 method=gear rshunt=1e13

* MEASUREMENT
* The post script integrates the input-referred density over the window and adds the reset switches' kT/C.
.control
set num_threads=1
alter vcmn dc = 0.31
alter vcmt dc = 0.31
op
let current = (i(vx1) + i(vx2)) / 2
set current_031 = "$&current"
noise v(sense2, sense1) vdiff dec 20 10 100meg
setplot noise1
wrdata noise_031.txt inoise_spectrum
tran 10n 10u
let slope = deriv(v(gain))
meas tran trip when slope=0 fall=1 from=3.1u
meas tran peak find v(gain) at=trip
meas tran swing find v(xdut.x1) at=trip
let window = trip - 3.02u
echo "window = $&window" > window_031.txt
echo "gain = $&peak" >> window_031.txt
echo "swing = $&swing" >> window_031.txt
echo "current = $current_031" >> window_031.txt
alter vcmn dc = 0.45
alter vcmt dc = 0.45
op
let current = (i(vx1) + i(vx2)) / 2
set current_045 = "$&current"
noise v(sense2, sense1) vdiff dec 20 10 100meg
setplot noise3
wrdata noise_045.txt inoise_spectrum
tran 10n 10u
let slope = deriv(v(gain))
meas tran trip when slope=0 fall=1 from=3.1u
meas tran peak find v(gain) at=trip
meas tran swing find v(xdut.x1) at=trip
let window = trip - 3.02u
echo "window = $&window" > window_045.txt
echo "gain = $&peak" >> window_045.txt
echo "swing = $&swing" >> window_045.txt
echo "current = $current_045" >> window_045.txt
.endc
