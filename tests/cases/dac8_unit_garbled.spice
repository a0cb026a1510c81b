** device line cut short after its gate
.subckt dac8_unit D VBIAS VCAS VSS
XM2 D VCAS mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM1 mid VBIAS
.ends
