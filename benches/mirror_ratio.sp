current-mirror ratios at the reference current, one mismatch sample
* Reference currents; each reference has two units.
.param iref_mirror_nmos_lv=200n
.param iref_mirror_pmos_hv=100n
.param iref_mirror_pmos_lv_long=2n

* SUPPLIES
vdd vdd 0 {vdd}

* LV NMOS 1:1:2
* Each output is held at the reference's own drain voltage, so the ratio carries no drain-voltage error.
xnlv nin nout1 nout2 0 0 mirror_nmos_lv
inlv vdd nfeed {iref_mirror_nmos_lv}
vrnlv nfeed nin 0
enlv1 nhold1 0 nin 0 1
vnlv1 nhold1 nout1 0
enlv2 nhold2 0 nin 0 1
vnlv2 nhold2 nout2 0

* HV PMOS 1:4
xphv pin pout1 vdd vdd 0 mirror_pmos_hv
vrphv pin pfeed 0
iphv pfeed 0 {iref_mirror_pmos_hv}
ephv1 phold1 0 pin 0 1
vphv1 pout1 phold1 0

* LONG-L LV PMOS 1:1, THE COMPARATOR TAIL BIAS BRANCH
xplong lin lout1 vdd vdd 0 mirror_pmos_lv_long
vrplong lin lfeed 0
iplong lfeed 0 {iref_mirror_pmos_lv_long}
eplong1 lhold1 0 lin 0 1
vplong1 lout1 lhold1 0

* SOLVER
* The ratios are differences of a few percent, so the solver works well below that; 1e-15 A is under 1 ppm of the 2 nA branch.
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.nodeset v(nin)=0.4 v(pin)={vdd - 0.7} v(lin)={vdd - 0.4}

* MEASUREMENT
* Each output's current is divided by the reference current that its own ammeter reads.
.control
op
let ratio_mirror_nmos_lv_out1_pct = (i(vnlv1) / i(vrnlv) - 1) * 100
let ratio_mirror_nmos_lv_out2_pct = (i(vnlv2) / (2 * i(vrnlv)) - 1) * 100
let ratio_mirror_pmos_hv_out1_pct = (i(vphv1) / (4 * i(vrphv)) - 1) * 100
let ratio_mirror_pmos_lv_long_out1_pct = (i(vplong1) / i(vrplong) - 1) * 100
print ratio_mirror_nmos_lv_out1_pct ratio_mirror_nmos_lv_out2_pct
print ratio_mirror_pmos_hv_out1_pct ratio_mirror_pmos_lv_long_out1_pct
print v(nin) v(pin) v(lin)
.endc
