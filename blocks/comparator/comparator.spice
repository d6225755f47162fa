* Dynamic latched comparator with a biased PMOS tail (sizes held by blocks/comparator/sizing.py)
.subckt comparator inp inn reset idle outp outn vdd vss

* BIAS
* An hv PMOS 300 um long with its gate at vss sets the reference current, about 0.9 nA at tt, which the hv NMOS
* mirror copies four times into the tail's diode. It is one device, because the inner nodes of a chain of shorter
* ones stalled ngspice's time steps in a few mismatch samples.
xr nr vss vdd vdd sg13_hv_pmos w=0.15u l=300u ng=1
xnd nr nr vss vss sg13_hv_nmos w=4u l=4u ng=1
xnm vb nr vss vss sg13_hv_nmos w=16u l=4u ng=1
xpd vb vb vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* TAIL
* One device here, 28 units of the bias device in the layout's mirror.
xpt tail vb vdd vdd sg13_lv_pmos w=56u l=4u ng=28
xpi cs idle tail vdd sg13_lv_pmos w=1u l=0.4u ng=1

* INPUT PAIR
xp1_1 x1 inp cs vdd sg13_lv_pmos w=5u l=0.5u ng=4
xp1_2 x1 inp cs vdd sg13_lv_pmos w=5u l=0.5u ng=4
xp1_3 x1 inp cs vdd sg13_lv_pmos w=5u l=0.5u ng=4
xp1_4 x1 inp cs vdd sg13_lv_pmos w=5u l=0.5u ng=4
xp2_1 x2 inn cs vdd sg13_lv_pmos w=5u l=0.5u ng=4
xp2_2 x2 inn cs vdd sg13_lv_pmos w=5u l=0.5u ng=4
xp2_3 x2 inn cs vdd sg13_lv_pmos w=5u l=0.5u ng=4
xp2_4 x2 inn cs vdd sg13_lv_pmos w=5u l=0.5u ng=4

* NEUTRALISATION AND INTEGRATION CAPACITORS
xn3 x1 inn x1 vdd sg13_lv_pmos w=10u l=0.4u ng=8
xn4 x2 inp x2 vdd sg13_lv_pmos w=10u l=0.4u ng=8
xc1 vdd x1 vdd vdd sg13_lv_pmos w=9u l=1u ng=2
xc2 vdd x2 vdd vdd sg13_lv_pmos w=9u l=1u ng=2

* LATCH
xp5 o1 o2 x1 vdd sg13_lv_pmos w=1u l=0.5u ng=1
xp6 o2 o1 x2 vdd sg13_lv_pmos w=1u l=0.5u ng=1
xn1 o1 o2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xn2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* RESET SWITCHES
* The pair's drains are held at vss with the tail on, so every integration starts from the tail's steady state.
xn5 o1 reset vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xn6 o2 reset vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xn7 x1 reset vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xn8 x2 reset vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* OUTPUT INVERTERS
* The first inverter's NMOS matches the latch NMOS, so it sees the winning node as soon as the latch does; an hv
* NMOS footer, off in reset, keeps that lv device from leaking while the outputs rest high. An hv PMOS holds the
* node between them at vdd in reset. Left floating there, it kept the last decision and the next one leaned the
* other way by about half a millivolt on the extracted netlist.
xprb rb reset vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xnrb rb reset vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xpap ap o1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xnap ap o1 sap vss sg13_lv_nmos w=1u l=0.5u ng=1
xnfp sap rb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpsp sap rb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
* The two hv inverters after it are plain. The thesis stacks their NMOS against leakage, but an hv NMOS leaks only
* picoamps here, and the stack's inner node fell below ground after each decision.
xpb1p bp ap vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb1p bp ap vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xpb2p outp bp vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb2p outp bp vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xpan an o2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xnan an o2 san vss sg13_lv_nmos w=1u l=0.5u ng=1
xnfn san rb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpsn san rb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xpb1n bn an vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb1n bn an vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xpb2n outn bn vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb2n outn bn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends comparator
