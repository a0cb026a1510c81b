v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=REF}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MREF
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MOUT
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MDUM
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 300 200 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 300 170 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 230 0 0 {name=l14 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 500 200 0 0 {name=R2
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 500 170 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 230 0 0 {name=l16 sig_type=std_logic lab=sub}
