* sg13_lv_nmos of sg13g2_moslv_mod_mismatch.lib with delvto scaled by one finger's area, m left out

.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
  + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + nf='ng' mult='m'
  + dta=trise
  + ngcon=2
  + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
