* cap_cmim of a made-up kit, for the mismatch tests
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param sf=1E-6
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
