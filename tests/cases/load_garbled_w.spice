* load_pair.spice with a garbled width on X5
.subckt dac8_load OUTP OUTN VLP VLN VSS
X0 VSS__d0 VSS__d0 VSS rppd w=5u l=13.2u b=0 m=1 postsim=1
X1 VLP__t1 OUTP__b1 VSS rppd w=5e-06 l=1.32e-05 b=0 postsim=1
X2 VLN__t1 OUTN__b1 VSS rppd w=5u l=13.2u b=0 m=1 postsim=1
X3 VLP__t2 OUTP__b2 VSS rppd w=5u
+ l=13.2u b=0 m=1 postsim=1
X4 VLN__t2 OUTN__b2 VSS rppd w=5u l=13.2u b=0 m=1 postsim=1
X5 VLP__t3 OUTP__b3 VSS rppd w=5e-06e l=1.32e-05 b=0 postsim=1
X6 VLN__t3 OUTN__b3 VSS rppd w=5u l=13.2u b=0 m=1 postsim=1
X7 VLP__t4 OUTP__b4 VSS rppd w=5u
+ l=13.2u b=0 m=1 postsim=1
X8 VLN__t4 OUTN__b4 VSS rppd w=5u l=13.2u b=0 m=1 postsim=1
X9 VLP__t5 OUTP__b5 VSS rppd w=5e-06 l=1.32e-05 b=0 postsim=1
X10 VLN__t5 OUTN__b5 VSS rppd w=5u l=13.2u b=0 m=1 postsim=1
X11 VLP__t6 OUTP__b6 VSS rppd w=5u
+ l=13.2u b=0 m=1 postsim=1
X12 VLN__t6 OUTN__b6 VSS rppd w=5u l=13.2u b=0 m=1 postsim=1
X13 VSS__d13 VSS__d13 VSS rppd w=5u l=13.2u b=0 m=1 postsim=1
R1 VLP VLP__1 0.1
R2 OUTP__1 OUTP 0.1
R3 VLP__1 VLP__t1 0.9
R4 OUTP__b1 OUTP__1 0.9
R5 VLP__1 VLP__t2 0.9
R6 OUTP__b2 OUTP__1 0.9
R7 VLP__1 VLP__t3 0.9
R8 OUTP__b3 OUTP__1 0.9
R9 VLP__1 VLP__t4 0.9
R10 OUTP__b4 OUTP__1 0.9
R11 VLP__1 VLP__t5 0.9
R12 OUTP__b5 OUTP__1 0.9
R13 VLP__1 VLP__t6 0.9
R14 OUTP__b6 OUTP__1 0.9
R15 VLN VLN__1 0.1
R16 OUTN__1 OUTN 0.15
R17 VLN__1 VLN__t1 0.9
R18 OUTN__b1 OUTN__1 0.9
R19 VLN__1 VLN__t2 0.9
R20 OUTN__b2 OUTN__1 0.9
R21 VLN__1 VLN__t3 0.9
R22 OUTN__b3 OUTN__1 0.9
R23 VLN__1 VLN__t4 0.9
R24 OUTN__b4 OUTN__1 0.9
R25 VLN__1 VLN__t5 0.9
R26 OUTN__b5 OUTN__1 0.9
R27 VLN__1 VLN__t6 0.9
R28 OUTN__b6 OUTN__1 0.9
R29 VSS__d0 VSS 2.0
R30 VSS__d13 VSS 2.0
C1 OUTP__1 VSS 12.1f
C2 OUTN__1 VSS 12.3f
C3 VLP__1 VSS 11.8f
C4 VLN__1 VSS 11.9f
C5 OUTP__1 OUTN__1 0.4f
.ends
