v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=A2}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RA1
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=A_mid1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=A1}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RA2
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=A_mid2}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=A_mid1}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=RA3
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=A_mid3}
C {devices/lab_pin.sym} 540 30 0 0 {name=l6 sig_type=std_logic lab=A_mid2}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=RA4
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l7 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 660 30 0 0 {name=l8 sig_type=std_logic lab=A_mid3}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RB1
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=B_mid1}
C {devices/lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=B1}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RB2
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=B_mid2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=B_mid1}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RB3
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l13 sig_type=std_logic lab=B_mid3}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l14 sig_type=std_logic lab=B_mid2}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=RB4
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l15 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l16 sig_type=std_logic lab=B_mid3}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RDUM1
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1380 0 0 0 {name=RDUM2
w=1e-6
l=10e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
value=2654.5
}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} 300 200 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 300 170 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 230 0 0 {name=l22 sig_type=std_logic lab=sub}
