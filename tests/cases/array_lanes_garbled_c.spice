.subckt dac8_array U0 VBIAS VCAS VSS
R1 U0 U0__1 10
C1 U0__1 0 lots
.ends
