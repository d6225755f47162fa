pair input-referred offset at equal drain currents, one mismatch sample
.param ibias=200n

* SUPPLIES
vdd vdd 0 {vdd}

* PMOS PAIR, INTERDIGITATED
xpid pid1 pid2 pid1 pid2 vdd vdd 0 pair_id_pmos_lv
ipid1 pid1 0 {ibias}
ipid2 pid2 0 {ibias}

* NMOS PAIR, INTERDIGITATED
xnid nid1 nid2 nid1 nid2 0 0 pair_id_nmos_lv
inid1 vdd nid1 {ibias}
inid2 vdd nid2 {ibias}

* NMOS PAIR, COMMON CENTROID
xncc ncc1 ncc2 ncc1 ncc2 0 0 pair_cc_nmos_lv
incc1 vdd ncc1 {ibias}
incc2 vdd ncc2 {ibias}

* PMOS PAIR, COMMON CENTROID
xpcc pcc1 pcc2 pcc1 pcc2 vdd vdd 0 pair_cc_pmos_lv
ipcc1 pcc1 0 {ibias}
ipcc2 pcc2 0 {ibias}

* HV NMOS PAIR, INTERDIGITATED
xhnid hnid1 hnid2 hnid1 hnid2 0 0 pair_id_nmos_hv
ihnid1 vdd hnid1 {ibias}
ihnid2 vdd hnid2 {ibias}

* HV PMOS PAIR, COMMON CENTROID
xhpcc hpcc1 hpcc2 hpcc1 hpcc2 vdd vdd 0 pair_cc_pmos_hv
ihpcc1 hpcc1 0 {ibias}
ihpcc2 hpcc2 0 {ibias}

* SOLVER
* The offsets are differences of two 0.3 to 0.6 V nodes, so the solver's tolerances are tightened well below a microvolt.
.option reltol=1e-7 vntol=1e-10 abstol=1e-15

* Diode-connected gates start near their operating point, because at ss -40 C the plain DC solve needs gmin stepping.
.nodeset v(pid1)={vdd - 0.6} v(pid2)={vdd - 0.6} v(nid1)=0.3 v(nid2)=0.3 v(ncc1)=0.3 v(ncc2)=0.3
+ v(pcc1)={vdd - 0.6} v(pcc2)={vdd - 0.6} v(hnid1)=0.5 v(hnid2)=0.5 v(hpcc1)={vdd - 0.7} v(hpcc2)={vdd - 0.7}

* MEASUREMENT
.control
op
let offset_pair_id_pmos_lv_mv = (v(pid1) - v(pid2)) * 1000
let offset_pair_id_nmos_lv_mv = (v(nid1) - v(nid2)) * 1000
let offset_pair_cc_nmos_lv_mv = (v(ncc1) - v(ncc2)) * 1000
let offset_pair_cc_pmos_lv_mv = (v(pcc1) - v(pcc2)) * 1000
let offset_pair_id_nmos_hv_mv = (v(hnid1) - v(hnid2)) * 1000
let offset_pair_cc_pmos_hv_mv = (v(hpcc1) - v(hpcc2)) * 1000
print offset_pair_id_pmos_lv_mv offset_pair_id_nmos_lv_mv offset_pair_cc_nmos_lv_mv
print offset_pair_cc_pmos_lv_mv offset_pair_id_nmos_hv_mv offset_pair_cc_pmos_hv_mv
.endc
