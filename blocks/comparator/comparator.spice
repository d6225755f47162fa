* Dynamic latched comparator with a biased PMOS tail (sizes held by blocks/comparator/sizing.py)
.subckt comparator inp inn reset idle outp outn vdd vss

* BIAS
* Three 100 um hv PMOS in series with their gates at vss set the reference current, about 0.9 nA at tt.
xr1 nr1 vss vdd vdd sg13_hv_pmos w=0.15u l=100u ng=1
xr2 nr2 vss nr1 vdd sg13_hv_pmos w=0.15u l=100u ng=1
xr3 nr vss nr2 vdd sg13_hv_pmos w=0.15u l=100u ng=1
xnd nr nr vss vss sg13_hv_nmos w=1u l=2u ng=1
xnm vb nr vss vss sg13_hv_nmos w=1u l=2u ng=1
xpd vb vb vdd vdd sg13_lv_pmos w=1u l=2u ng=1

* TAIL
* One device here, 36 units of the bias device in the layout's mirror.
xpt tail vb vdd vdd sg13_lv_pmos w=36u l=2u ng=36
xpi cs idle tail vdd sg13_lv_pmos w=1u l=0.13u ng=1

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
xn3 x1 inn x1 vdd sg13_lv_pmos w=10u l=0.13u ng=8
xn4 x2 inp x2 vdd sg13_lv_pmos w=10u l=0.13u ng=8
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
xpap ap o1 vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
xnap ap o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb1p bp ap vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb1p bp ap s1p vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xns1p s1p ap vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xpb2p outp bp vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb2p outp bp s2p vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xns2p s2p bp vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xpan an o2 vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1
xnan an o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb1n bn an vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb1n bn an s1n vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xns1n s1n an vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xpb2n outn bn vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb2n outn bn s2n vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xns2n s2n bn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends comparator
