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
L 4 -20 60 -20 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 20 60 20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=S dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=SWP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=SWN dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=OUTP dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=OUTN dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {S} -20 35 0 0 0.2 0.2 {hcenter=true}
T {SWP} -55 -8 0 0 0.2 0.2 {}
T {SWN} 55 -8 0 1 0.2 0.2 {}
T {OUTP} -20 -55 0 0 0.2 0.2 {hcenter=true}
T {OUTN} 20 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 20 35 0 0 0.2 0.2 {hcenter=true}
T {@symname} 65 -75 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
