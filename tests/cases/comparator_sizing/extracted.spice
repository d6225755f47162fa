* Cut from the cells of bench comparator_op at tt of the sign-off run of sar_adc on 2026-12-25, keeping 7 of the 52 dummies and 5 of the 129 wiring capacitors
* comparator, extracted by Magic
.subckt comparator inp inn reset idle outp outn vdd vss
X0 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X1 vdd vdd vdd vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.82947n ps=4.21651m w=1.25u l=0.5u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.5u pre_layout=0
X3 vss o1 o2 vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X4 nr vss vdd vdd sg13_hv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.3m pre_layout=0
X5 x2 inn cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X6 cs inp x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X7 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X8 vss nr vb vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X9 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X10 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X11 vdd vdd vdd vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.5u pre_layout=0
X12 x1 inp cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X13 x1 inp cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X14 vss o2 o1 vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X16 vdd x2 vdd vdd sg13_lv_pmos ad=1.53p pd=9.68u as=0 ps=0 w=4.5u l=1u pre_layout=0
X18 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=26.4589p ps=0.33957m w=1.25u l=0.4u pre_layout=0
X19 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X20 x1 inp cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X21 o2 reset vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X22 outn bn vss vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X23 rb reset vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X24 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X25 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X26 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X27 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.54894n ps=3.73516m w=2u l=4u pre_layout=0
X28 vb nr vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X31 sap rb vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X33 x2 inp x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=26.5053p ps=0.34015m w=1.25u l=0.4u pre_layout=0
X34 vss nr vb vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X35 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X37 bp ap vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X38 x2 inn cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X40 sap rb vdd vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X41 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=4u pre_layout=0
X43 cs inp x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X44 x2 inn cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X45 nr nr vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X48 o1 o2 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X49 o1 o2 x1 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X50 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X53 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X54 bn an vss vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X57 x2 inn cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X58 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X59 x2 inp x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X61 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X62 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X63 x2 inp x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X64 x2 inn cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X65 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X66 san rb vdd vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X67 ap o1 sap vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X68 vdd x1 vdd vdd sg13_lv_pmos ad=1.53p pd=9.68u as=0 ps=0 w=4.5u l=1u pre_layout=0
X69 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X70 vss vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.5u pre_layout=0
X71 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X72 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X73 x1 reset vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X74 cs inp x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X75 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X76 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X77 cs inp x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X79 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X82 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X84 x1 inp cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X85 san rb vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X86 x2 inn cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X87 x1 inp cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X88 x2 o1 o2 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X90 vss nr vb vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X91 x2 inp x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X93 an o2 vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X94 x1 inp cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X95 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X96 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X99 cs inp x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X100 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X101 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X103 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X104 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X105 vb nr vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X106 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X108 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X110 o2 o1 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X111 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X112 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X113 x1 o2 o1 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X114 vss nr vb vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X115 bn an vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X116 x2 inp x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X117 x2 inp x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X118 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X119 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X120 o1 reset vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X124 outp bp vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X125 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X126 rb reset vdd vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X127 vdd x2 vdd vdd sg13_lv_pmos ad=1.53p pd=9.68u as=0 ps=0 w=4.5u l=1u pre_layout=0
X130 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X132 x1 inp cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X133 an o2 san vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X135 vb nr vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X138 x1 inp cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X139 ap o1 vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X140 x2 inn cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X141 outp bp vss vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X142 o2 o1 x2 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X143 vss nr nr vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X144 x2 inn cs vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X147 cs inp x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X148 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X150 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X151 x2 inp x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X152 vb nr vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X153 x2 inp x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X154 cs inp x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X155 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X156 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X158 tail vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X159 x2 reset vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X161 outn bn vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X162 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.4u pre_layout=0
X164 vdd x1 vdd vdd sg13_lv_pmos ad=1.53p pd=9.68u as=0 ps=0 w=4.5u l=1u pre_layout=0
X165 cs inp x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0
X166 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X167 vb vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X172 cs idle tail vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X173 vss vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.5u pre_layout=0
X174 bp ap vss vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
Cw0 an ap 5.58e-18
Cw1 an bn 4.37553e-15
Cw2 an o2 2.67387e-15
Cw3 an outn 1.0881e-16
Cw4 an rb 1.5012e-16
.ends comparator
