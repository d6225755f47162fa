comparator trip point by successive approximation, at 0.45 V and at 0.31 V of common mode
.param reset_time=1u start=2u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vidle idle 0 0

* TIMING
* One decision per period. Each temperature's period leaves at least 1.2 us after its slowest decision at 1 mV,
* for decisions that start microvolts from the trip point.
bperiod period 0 v = temper < 0 ? 8.5u : (temper > 50 ? 4.5u : 5.5u)
bphase phase 0 v = time - v(period) * floor(time / v(period))
breset reset 0 v = {vdd} * 0.5 * (1 - tanh((v(phase) - reset_time) / 5n))

* SEARCH
* Just before reset rises, m takes the next input: the step, which halves from decision to decision, is taken
* off in the sense of the decision. Early in the next reset, diff takes m over, so the input never moves
* during a decision. Both are capacitors charged by behavioural currents.
btake take 0 v = 0.25 * (1 + tanh((v(phase) - v(period) + 300n) / 5n)) * (1 - tanh((v(phase) - v(period) + 150n) / 5n))
bhand hand 0 v = 0.25 * (1 + tanh((v(phase) - 100n) / 5n)) * (1 - tanh((v(phase) - 250n) / 5n))
bsign sign 0 v = tanh((v(outp) - v(outn)) / 0.02)
bmade made 0 v = 0.5 * (1 + tanh((abs(v(outp) - v(outn)) - 0.5 * {vdd}) / 0.02))
bstep step 0 v = v(first) * exp(-0.693147 * min(floor(time / v(period)), 40))
bm 0 m i = v(take) * (v(diff) - v(step) * v(sign) - v(m)) * 1e-3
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
bip inp 0 v = v(cm) + (v(base) + v(diff) + start) / 2
bin inn 0 v = v(cm) - (v(base) + v(diff) + start) / 2
binput input 0 v = v(inp) - v(inn)

* DEVICE UNDER TEST
xdut inp inn reset idle outp outn vdd vss comparator

* Decisions near the trip point hang on microvolts, so the tolerances are tightened and gear damps the holds.
.option reltol=1e-4 method=gear

* MEASUREMENT
* Each decision is read as the new input is taken. A search with a decision still open then prints no trip point,
* so its sample fails.
.control
set num_threads=1
op
set period = "$&v(period)"

* SEARCH AT 0.45 V, 12 DECISIONS FROM 32 MV
let stop = 12 * $period
let final = stop - 50n
set stop = "$&stop"
set final = "$&final"
tran 40n $stop
let open_045 = 0
let k = 0
while k < 12
  let at = (k + 1) * $period - 200n
  meas tran made_k find v(made) at=$&at
  let open_045 = open_045 + (made_k lt 0.5)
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
while k < 8
  let at = (k + 1) * $period - 200n
  meas tran made_k find v(made) at=$&at
  let open_031 = open_031 + (made_k lt 0.5)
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
