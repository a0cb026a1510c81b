* The B1 lane of array_lane_drop.spice with a garbled resistor value
.subckt dac8_array B1 B0 VBIAS VCAS VSS
R1 B1 B1__1 100
R2 B1__1 B1__2 50
R3 B1__1 B1__3 0.2kk
X5 B1__2 VCAS mid1 VSS sg13_lv_nmos w=6u l=0.2u
X6 B1__3 VCAS mid2 VSS sg13_lv_nmos w=6u l=0.2u
.ends
