comparator operating point: tail and pair margins and bias currents
.param dv=1m period=10u reset_time=3u

* SUPPLIES
* Each copy has a supply of its own, so each current is read apart.
vdd vdd 0 {vdd}
vddtop vddtop 0 {vdd}
vddidle vddidle 0 {vdd}
vss vss 0 0
vidle idle 0 0

* TAIL MARGIN
* In reset the tail current flows through the pair into the held drains, the state every integration starts from.
vcmh cmh 0 0.47
xtop cmh cmh vdd idle outpt outnt vddtop vss comparator

* PAIR MARGIN
* Released from reset at 0.30 V of common mode and read at the latch trip, the first maximum of the drains' gain.
vreset reset 0 pulse({vdd} 0 {reset_time} 20n 20n {period - reset_time - 40n} {period})
vcml cml 0 0.30
bip inpl 0 v = v(cml) + dv / 2
bin innl 0 v = v(cml) - dv / 2
xlow inpl innl reset idle outpl outnl vdd vss comparator
bgain gain 0 v = (v(xlow.x2) - v(xlow.x1)) / dv
bdrain drain 0 v = max(v(xlow.x1), v(xlow.x2))

* IDLE
vidleoff idleoff 0 {vdd}
xidle cmh cmh vdd idleoff outpi outni vddidle vss comparator

.nodeset v(xtop.vb)=0.6 v(xtop.cs)=0.75 v(xlow.vb)=0.6 v(xlow.cs)=0.55 v(xidle.vb)=0.6
.option reltol=1e-5 method=gear

* THERMAL VOLTAGE
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

* MEASUREMENT
* The bias branch alone is the idle copy's supply current, and the tail the reset copy's less that.
.control
set num_threads=1
op
let tail_margin_mv = (v(vddtop) - v(xtop.tail)) * 1000
let supply_na = -i(vddtop) * 1e9
let bias_na = -i(vddidle) * 1e9
let tail_na = supply_na - bias_na
let cs_047_v = v(xtop.cs)
let tail_excess_mv = tail_margin_mv - 4000 * v(thermal)
set thermal = "$&v(thermal)"
print tail_margin_mv tail_excess_mv cs_047_v bias_na tail_na
tran 10n 10u
let slope = deriv(v(gain))
meas tran trip when slope=0 fall=1 from=3.1u
meas tran cs_trip find v(xlow.cs) at=trip
meas tran drain_trip find v(drain) at=trip
let pair_margin_mv = (cs_trip - drain_trip) * 1000
let pair_excess_mv = pair_margin_mv - 4000 * $thermal
print pair_margin_mv pair_excess_mv
.endc
