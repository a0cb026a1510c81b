** the unit as xschem writes it in normal mode, with the kit's ptap1 tie
.subckt dac8_unit D VBIAS VCAS VSS
*.PININFO D:B VBIAS:I VCAS:I VSS:B
XM2 D VCAS mid sub sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM1 mid VBIAS VSS sub sg13_lv_nmos w=1.4u l=2u ng=1 m=1
XR1 VSS sub ptap1 R=262.8 w=0.78e-6 l=0.78e-6
.ends
