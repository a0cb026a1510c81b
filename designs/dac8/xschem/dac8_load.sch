v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 40 100 60 {lab=sub}
N 100 120 100 140 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VLP}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VLN}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RP
w=5e-6
l=13.2e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=6
value=116.6
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=VLP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RN
w=5e-6
l=13.2e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=6
value=116.6
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=VLN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=RDUM
w=5e-6
l=13.2e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=2
value=349.8
}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} 100 90 2 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 100 40 0 0 {name=l7 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 100 140 0 0 {name=l8 sig_type=std_logic lab=VSS}
