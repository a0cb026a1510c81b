.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param sf=1E-6
.param ic=1E10
R1 PLUS 1 r=55m
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
C1 1 MINUS cmim_core l=l/sf w=w/sf scale='cap_carea_mm'
.ends cap_cmim
