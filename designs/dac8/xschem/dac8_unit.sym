v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 0 -80 0 -60 {}
L 4 -80 20 -60 20 {}
L 4 -80 -20 -60 -20 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=D dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VBIAS dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VCAS dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VBIAS} -55 12 0 0 0.2 0.2 {}
T {VCAS} -55 -28 0 0 0.2 0.2 {}
T {VSS} 0 35 0 0 0.2 0.2 {hcenter=true}
T {@symname} 65 -10 0 0 0.25 0.25 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
