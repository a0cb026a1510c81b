** the source 10 nm wider than the layout's, continued on a second line
.subckt dac8_unit D VBIAS VCAS VSS
XM2 D VCAS mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM1 mid VBIAS VSS VSS sg13_lv_nmos
+ w=1.41u l=2u ng=1 m=1
.ends
