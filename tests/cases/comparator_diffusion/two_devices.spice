* comparator, extracted by Magic (a short case written for the diffusion reader)
X0 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=2p ps=10u w=1.25u l=0.4u
X1 cs inp x9 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u
