* Two output nets of an extracted array with their cascodes, worked by hand in tests/test_array_lanes.py
*
* 10 uA drawn out of each cascode drain and the port held:
* B1  both units through R1, 100 ohm * 20 uA = 2 mV at B1__1
*     B1__2 at 2 mV + 50 ohm * 10 uA = 2.5 mV
*     B1__3 at 2 mV + 200 ohm * 10 uA = 4 mV, the largest
* B0  R4 beside R5 and R6 in series, 300 ohm || 300 ohm = 150 ohm to B0__1, 1.5 mV
*     R7 leads to no drain and carries nothing
.subckt dac8_array B1 B0 VBIAS VCAS VSS
R1 B1 B1__1 100
R2 B1__1 B1__2 50
R3 B1__1 B1__3 0.2k
R4 B0 B0__1 300
R5 B0 B0__2 100ohm
R6 B0__2 B0__1 200
R7 B0__1 B0__3 1k
* between two nets, in neither lane
R8 B1__3 B0__2 1meg
R9 VSS VSS__1 10
C1 B1__3 VSS 2f
C2 B0__1 VSS__1 1f

* sources
X1 mid1 VBIAS VSS VSS sg13_lv_nmos w=5.45u l=2.18u
X2 mid2 VBIAS VSS VSS sg13_lv_nmos w=5.45u l=2.18u
X3 mid3 VBIAS VSS VSS sg13_lv_nmos w=5.45u l=2.18u
X4 mid4 VSS VSS VSS sg13_lv_nmos w=5.45u l=2.18u

* cascodes, drain first, and a dummy on VSS
X5 B1__2 VCAS mid1 VSS sg13_lv_nmos w=6u l=0.2u
X6 B1__3 VCAS mid2 VSS sg13_lv_nmos w=6u
+ l=0.2u
X7 B0__1 VCAS mid3 VSS sg13_lv_nmos w=6u l=0.2u
X8 VSS__1 VSS mid4 VSS sg13_lv_nmos w=6u l=0.2u
.ends
