v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -80 220 -30 {lab=OUTP}
N 380 -80 380 -30 {lab=OUTN}
N 100 0 180 0 {lab=SWP}
N 420 0 500 0 {lab=SWN}
N 220 0 300 0 {lab=sub}
N 300 0 380 0 {lab=sub}
N 100 40 100 60 {lab=sub}
N 100 120 100 140 {lab=VSS}
N 220 30 220 60 {lab=S}
N 220 60 300 60 {lab=S}
N 300 60 380 60 {lab=S}
N 380 30 380 60 {lab=S}
N 300 60 300 100 {lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 300 100 0 0 {name=p1 lab=S}
C {devices/ipin.sym} 100 0 0 0 {name=p2 lab=SWP}
C {devices/ipin.sym} 500 0 0 1 {name=p3 lab=SWN}
C {devices/iopin.sym} 220 -80 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} 380 -80 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} 100 140 0 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 100 90 2 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 100 40 0 0 {name=l2 sig_type=std_logic lab=sub}
