* a short case written for the diffusion reader
X0 x1 inn x1 vdd sg13_lv_pmos pd=3.18u as=2p ps=10u w=1.25u l=0.4u
