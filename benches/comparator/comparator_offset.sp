comparator trip point by successive approximation, at 0.45 V and at 0.31 V of common mode
.param reset_time=1u start=2u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vidle idle 0 0

* TIMING
* One decision per period. On the extracted comparator each temperature's period leaves 0.7 us (ff 85 C) to 3.0 us
* (ss -40 C) after its nominal decision at 1 mV, for slow mismatch samples and for decisions that start microvolts
* from the trip point. The control section sets the pulses to the period printed by bperiod.
bperiod period 0 v = temper < 0 ? 8u : (temper > 50 ? 3u : 4.5u)
bresetlength resetlength 0 v = reset_time
vreset reset 0 pulse({vdd} 0 {reset_time} 5n 5n 3u 4u)
* Just before reset rises, m takes the next input. Early in the next reset, diff takes m over, so the input never
* moves during a decision.
vtake take 0 pulse(0 1 3.7u 5n 5n 140n 4u)
vhand hand 0 pulse(0 1 4.1u 5n 5n 140n 4u)
* A 100 uV ramp over each decision keeps a decision that starts microvolts from the trip point from hanging; it
* shifts both trip points alike, by less than its height.
vramp ramp 0 pulse(0 100u 1u 2.99u 5n 0 4u)

* SEARCH
* m takes the input less the step in the sense of the decision; the step halves from decision to decision. A fall
* of outn means inp was the higher; a decision still open counts as the other sense. Both holds are capacitors
* charged by behavioural currents.
bstep step 0 v = v(first) * exp(-0.693147 * min(floor(time / v(period)), 40))
bm 0 m i = v(take) * (v(diff) - v(step) * tanh((v(seen) - 0.5 * {vdd}) / 0.1) - v(m)) * 1e-3
cm m 0 1p
rm m 0 1e15
bdiff 0 diff i = v(hand) * (v(m) - v(diff)) * 1e-3
cdiff diff 0 1p
rdiff diff 0 1e15

* INPUTS
* The search at 0.31 V starts from the trip point at 0.45 V with a first step of 1 mV.
vfirst first 0 32m
vbase base 0 0
* The search starts 2 uV off the trip of a perfectly matched comparator, which would otherwise never decide.
vcm cm 0 0.45
bip inp 0 v = v(cm) + (v(base) + v(diff) + v(ramp) + start) / 2
bin inn 0 v = v(cm) - (v(base) + v(diff) + v(ramp) + start) / 2
binput input 0 v = v(base) + v(diff) + start

* DEVICE UNDER TEST
xdut inp inn reset idle outp outn vdd vss comparator
* The outputs drive the clock logic and the bit cells, about 10 fF each.
coutp outp 0 10f
coutn outn 0 10f

* OBSERVER
* The search reads outn through a buffer and a 1 ns filter. Read straight from the outputs, its current made
* ngspice's time step collapse on outp in a few samples whose last decision hung near the trip point.
eseen sense 0 vdd outn 1
rseen sense seen 1k
cseen seen 0 1p

* Gear damps the holds. The bias branch's long devices need more Newton iterations per time point than ngspice's
* default, and nodes left floating between decisions need a path to ground, 100 GOhm for every node.
.option reltol=1e-4 method=gear rshunt=1e11 itl4=100

* MEASUREMENT
* Each decision is read as the new input is taken. A decision still open counts as a fall of outp, so one of the
* last two, whose steps are 31 uV or less, moves the trip point by no more than its step. A search with any
* earlier decision open prints no trip point, so its sample fails.
.control
set num_threads=1
op
set period = "$&v(period)"
* Over the long decisions of ss -40 C the trip points move by tens of microvolts unless reltol is 1e-5; at tt and
* ff 85 C they agree at 1e-4.
if v(period) gt 5u
  option reltol=1e-5
end
let low = v(period) - v(resetlength) - 10n
let take = v(period) - 300n
let hand = v(period) + 100n
alter @vreset[pulse] = [ $&v(vdd) 0 $&v(resetlength) 5n 5n $&low $period ]
alter @vtake[pulse] = [ 0 1 $&take 5n 5n 140n $period ]
alter @vhand[pulse] = [ 0 1 $&hand 5n 5n 140n $period ]
let rise = v(period) - v(resetlength) - 10n
alter @vramp[pulse] = [ 0 100u $&v(resetlength) $&rise 5n 0 $period ]

* SEARCH AT 0.45 V, 12 DECISIONS FROM 32 MV
let stop = 12 * $period
let final = stop - 50n
set stop = "$&stop"
set final = "$&final"
tran 40n $stop
let open_045 = 0
let k = 0
while k < 10
  let at = (k + 1) * $period - 200n
  meas tran high_k find v(outp) at=$&at
  meas tran low_k find v(outn) at=$&at
  let open_045 = open_045 + (abs(high_k - low_k) lt 0.5 * v(vdd)[0])
  let k = k + 1
end
meas tran trip_045 find v(input) at=$final
print open_045
if open_045 lt 0.5
  let offset_mv = trip_045 * 1000
  print offset_mv
end
let base = trip_045 - 2u
set base = "$&base"
set trip_045 = "$&trip_045"
set open_045 = "$&open_045"

* SEARCH AT 0.31 V, 8 DECISIONS FROM 1 MV ABOUT THE FIRST TRIP POINT
alter vcm dc = 0.31
alter vfirst dc = 1m
alter vbase dc = $base
let stop = 8 * $period
let final = stop - 50n
set stop = "$&stop"
set final = "$&final"
tran 40n $stop
let open_031 = 0
let k = 0
while k < 6
  let at = (k + 1) * $period - 200n
  meas tran high_k find v(outp) at=$&at
  meas tran low_k find v(outn) at=$&at
  let open_031 = open_031 + (abs(high_k - low_k) lt 0.5 * v(vdd)[0])
  let k = k + 1
end
meas tran trip_031 find v(input) at=$final
print open_031
* A difference at the edge of the second search's 2 mV window is not a measurement.
let difference = trip_031 - $trip_045
if $open_045 lt 0.5 and open_031 lt 0.5 and abs(difference) lt 1.9m
  let offset_031_mv = trip_031 * 1000
  let difference_mv = difference * 1000
  print offset_031_mv difference_mv
end
.endc
