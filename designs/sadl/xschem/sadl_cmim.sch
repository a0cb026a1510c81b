v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=AT}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=AB}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=BT}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=BB}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=CT}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=CB}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CA1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=AB}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CA2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=AB}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=CB1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 540 30 0 0 {name=l6 sig_type=std_logic lab=BB}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=CB2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l7 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 660 30 0 0 {name=l8 sig_type=std_logic lab=BB}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CB3
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=BB}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CB4
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=BB}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=CC1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l13 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l14 sig_type=std_logic lab=CB}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=CC2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l15 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l16 sig_type=std_logic lab=CB}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CC3
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 sig_type=std_logic lab=CB}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=CC4
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l19 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l20 sig_type=std_logic lab=CB}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CC5
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l21 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l22 sig_type=std_logic lab=CB}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=CC6
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l24 sig_type=std_logic lab=CB}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CC7
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 170 0 0 {name=l25 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 300 230 0 0 {name=l26 sig_type=std_logic lab=CB}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=CC8
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 0 {name=l27 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 420 230 0 0 {name=l28 sig_type=std_logic lab=CB}
C {sg13g2_pr/cap_cmim.sym} 540 200 0 0 {name=CDUM
model=cap_cmim
w=5e-6
l=5e-6
m=22
spiceprefix=X
}
C {devices/lab_pin.sym} 540 170 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} 300 400 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 300 370 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 430 0 0 {name=l32 sig_type=std_logic lab=sub}
