* Three output nets of an extracted array, worked by hand in tests/test_array_lanes.py
.subckt dac8_array U0 U1 B0 VBIAS VCAS VSS
* U0: 10 ohm and 20 ohm in a chain, a 5 ohm branch at the middle
R1 U0 U0__1 10
R2 U0__1 U0__2 20
R3 U0__1 U0__3 5
* U1: two 40 ohm wires side by side, then 1.5 kohm
R4 U1 U1__1 40
R5 U1 U1__1 40ohm
R6 U1__1 U1__2 1.5k
C1 U0__2 0 2f
C2 U0 VSS 1.5e-15
C3 U1__2 0 0.01p
C4 U0__3 U1__1 3fF
C5 B0 VSS 4f
* not an output net
R7 VSS VSS__1 1meg
C6 VSS__1 0 1n
.ends
