comparator gain at the latch trip and release-to-trip time
.param dv=1m period=10u reset_time=3u

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
* The tail stays off for the first 2 us, as while the converter idles, so decision 1 is the first after it comes on.
vidle idle 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
vreset reset 0 pulse({vdd} 0 {reset_time} 20n 20n {period - reset_time - 40n} {period})

* INPUTS
vcm cm 0 0.45
bip inp 0 v = v(cm) + dv / 2
bin inn 0 v = v(cm) - dv / 2

* DEVICE UNDER TEST
xdut inp inn reset idle outp outn vdd vss comparator

* PROBES
bgain gain 0 v = (v(xdut.x2) - v(xdut.x1)) / dv
bdrain drain 0 v = max(v(xdut.x1), v(xdut.x2))

* The gain is read from differences of a few mV on 0.3 V nodes, so the tolerances are tightened.
.option reltol=1e-5 vntol=1e-9 method=gear

* MEASUREMENT
* The gain at the trip is the first maximum of the drains' differential gain, where the latch starts to load the
* winning drain.
* The energy of a decision is the supply charge of the whole cycle from release to the end of the next reset, times
* vdd. The bias branch's current, read while the tail idles, is taken off over the cycle, and the tail's settled
* current in reset over the 3.02 us that the reset holds, because both flow whatever the comparator decides.
.control
set num_threads=1
alter vcm dc = 0.31
tran 10n 24u
let slope = deriv(v(gain))
meas tran first_031 when slope=0 fall=1 from=3.1u
meas tran gain_first_031 find v(gain) at=first_031
meas tran trip_031 when slope=0 fall=1 from=13.1u
meas tran gain_031 find v(gain) at=trip_031
meas tran decided_031 when v(outn)=0.45 fall=1 from=13.02u
meas tran cs_031 find v(xdut.cs) at=trip_031
meas tran drain_031 find v(drain) at=trip_031
let trip_time_031_ns = (trip_031 - 13.02u) * 1e9
let decision_time_031_ns = (decided_031 - 13.02u) * 1e9
let pair_margin_031_mv = (cs_031 - drain_031) * 1000
print gain_first_031 gain_031 trip_time_031_ns decision_time_031_ns pair_margin_031_mv
meas tran idle_031 avg i(vdd) from=1u to=1.98u
meas tran settled_031 avg i(vdd) from=22u to=22.98u
meas tran cycle_031 integ i(vdd) from=13u to=23u
let energy_031_fj = (idle_031 * 10u + (settled_031 - idle_031) * 3.02u - cycle_031) * v(vdd)[0] * 1e15
print energy_031_fj
alter vcm dc = 0.45
tran 10n 24u
let slope = deriv(v(gain))
meas tran first_045 when slope=0 fall=1 from=3.1u
meas tran gain_first_045 find v(gain) at=first_045
meas tran trip_045 when slope=0 fall=1 from=13.1u
meas tran gain_045 find v(gain) at=trip_045
meas tran decided_045 when v(outn)=0.45 fall=1 from=13.02u
let trip_time_045_ns = (trip_045 - 13.02u) * 1e9
let decision_time_045_ns = (decided_045 - 13.02u) * 1e9
meas tran cs_045 find v(xdut.cs) at=trip_045
meas tran drain_045 find v(drain) at=trip_045
let pair_margin_045_mv = (cs_045 - drain_045) * 1000
print gain_first_045 gain_045 trip_time_045_ns decision_time_045_ns pair_margin_045_mv
meas tran idle_045 avg i(vdd) from=1u to=1.98u
meas tran settled_045 avg i(vdd) from=22u to=22.98u
meas tran cycle_045 integ i(vdd) from=13u to=23u
let energy_045_fj = (idle_045 * 10u + (settled_045 - idle_045) * 3.02u - cycle_045) * v(vdd)[0] * 1e15
print energy_045_fj
.endc
