* Both load resistors as plain resistors, with no rppd device
.subckt dac8_load OUTP OUTN VLP VLN VSS
R1 VLP OUTP 116.66
R2 VLN OUTN 116.71
C1 OUTP VSS 12.1f
C2 OUTN VSS 12.3f
.ends
