v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -180 320 -130 {lab=D}
N 320 -70 320 -50 {lab=mid}
N 320 -50 320 -30 {lab=mid}
N 320 30 320 80 {lab=VSS}
N 320 80 360 80 {lab=VSS}
N 360 80 400 80 {lab=VSS}
N 200 -100 280 -100 {lab=VCAS}
N 200 0 280 0 {lab=VBIAS}
N 320 -100 360 -100 {lab=sub}
N 320 0 360 0 {lab=sub}
N 360 -100 360 0 {lab=sub}
N 360 0 360 10 {lab=sub}
N 360 70 360 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M2
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 320 -180 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 200 0 0 0 {name=p2 lab=VBIAS}
C {devices/ipin.sym} 200 -100 0 0 {name=p3 lab=VCAS}
C {devices/iopin.sym} 400 80 0 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sg13g2_pr/ptap1.sym} 360 40 2 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 360 0 0 0 {name=l2 sig_type=std_logic lab=sub}
