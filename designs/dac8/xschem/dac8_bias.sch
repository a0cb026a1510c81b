v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=VBIAS}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=VCAS}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MR1S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=xr1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MR1C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=xr1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MR2S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=xr2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 720 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MR2C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=xr2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MR3S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l17 sig_type=std_logic lab=xr3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l20 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MR3C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=xr3}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MR4S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l25 sig_type=std_logic lab=xr4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MR4C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l29 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l31 sig_type=std_logic lab=xr4}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l32 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MR5S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l33 sig_type=std_logic lab=xr5}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l34 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l36 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MR5C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l37 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l38 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l39 sig_type=std_logic lab=xr5}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l40 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MR6S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l41 sig_type=std_logic lab=xr6}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l42 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l44 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MR6C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l45 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l46 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l47 sig_type=std_logic lab=xr6}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l48 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MR7S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 0 {name=l49 sig_type=std_logic lab=xr7}
C {devices/lab_pin.sym} 280 200 0 0 {name=l50 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 320 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l52 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MR7C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 0 {name=l53 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 200 0 0 {name=l54 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 520 230 0 0 {name=l55 sig_type=std_logic lab=xr7}
C {devices/lab_pin.sym} 520 200 0 0 {name=l56 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MR8S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 0 {name=l57 sig_type=std_logic lab=xr8}
C {devices/lab_pin.sym} 680 200 0 0 {name=l58 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 720 230 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l60 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MR8C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 0 {name=l61 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 880 200 0 0 {name=l62 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 920 230 0 0 {name=l63 sig_type=std_logic lab=xr8}
C {devices/lab_pin.sym} 920 200 0 0 {name=l64 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MK1S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l65 sig_type=std_logic lab=xk1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l66 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l68 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MK1C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l69 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l70 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l71 sig_type=std_logic lab=xk1}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l72 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MC1S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l73 sig_type=std_logic lab=xc1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l74 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l76 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MC1C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l77 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l78 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l79 sig_type=std_logic lab=xc1}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l80 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=ML
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l81 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l82 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l83 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l84 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPD
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l85 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l86 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l88 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MPF
l=1u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l89 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l90 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l92 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MD
l=0.13u
w=4.8u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l93 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l94 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l96 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MX1S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 0 {name=l97 sig_type=std_logic lab=xx1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 430 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l100 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MX1C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 370 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 430 0 0 {name=l103 sig_type=std_logic lab=xx1}
C {devices/lab_pin.sym} 520 400 0 0 {name=l104 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MX2S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 0 0 {name=l105 sig_type=std_logic lab=xx2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 430 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 400 0 0 {name=l108 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MX2C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 430 0 0 {name=l111 sig_type=std_logic lab=xx2}
C {devices/lab_pin.sym} 920 400 0 0 {name=l112 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MX3S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l113 sig_type=std_logic lab=xx3}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l116 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MX3C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l119 sig_type=std_logic lab=xx3}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l120 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MX4S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l121 sig_type=std_logic lab=xx4}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l124 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MX4C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l127 sig_type=std_logic lab=xx4}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l128 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MX5S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l129 sig_type=std_logic lab=xx5}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l132 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MX5C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l135 sig_type=std_logic lab=xx5}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l136 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MX6S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l137 sig_type=std_logic lab=xx6}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l140 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MX6C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l143 sig_type=std_logic lab=xx6}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l144 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MX7S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 0 {name=l145 sig_type=std_logic lab=xx7}
C {devices/lab_pin.sym} 280 600 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 630 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l148 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MX7C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 630 0 0 {name=l151 sig_type=std_logic lab=xx7}
C {devices/lab_pin.sym} 520 600 0 0 {name=l152 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MX8S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 0 0 {name=l153 sig_type=std_logic lab=xx8}
C {devices/lab_pin.sym} 680 600 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 630 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 600 0 0 {name=l156 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MX8C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 630 0 0 {name=l159 sig_type=std_logic lab=xx8}
C {devices/lab_pin.sym} 920 600 0 0 {name=l160 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MX9S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l161 sig_type=std_logic lab=xx9}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l164 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MX9C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l167 sig_type=std_logic lab=xx9}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l168 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MX10S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l169 sig_type=std_logic lab=xx10}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l172 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MX10C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l175 sig_type=std_logic lab=xx10}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l176 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MX11S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l177 sig_type=std_logic lab=xx11}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l180 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MX11C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l183 sig_type=std_logic lab=xx11}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l184 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MX12S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l185 sig_type=std_logic lab=xx12}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l188 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MX12C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l191 sig_type=std_logic lab=xx12}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l192 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MX13S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 0 0 {name=l193 sig_type=std_logic lab=xx13}
C {devices/lab_pin.sym} 280 800 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 830 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 800 0 0 {name=l196 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MX13C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 770 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 800 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 830 0 0 {name=l199 sig_type=std_logic lab=xx13}
C {devices/lab_pin.sym} 520 800 0 0 {name=l200 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MX14S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 770 0 0 {name=l201 sig_type=std_logic lab=xx14}
C {devices/lab_pin.sym} 680 800 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 830 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 800 0 0 {name=l204 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MX14C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 800 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 830 0 0 {name=l207 sig_type=std_logic lab=xx14}
C {devices/lab_pin.sym} 920 800 0 0 {name=l208 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MX15S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l209 sig_type=std_logic lab=xx15}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l212 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MX15C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l215 sig_type=std_logic lab=xx15}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l216 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MX16S
l=2.13u
w=6.39u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l217 sig_type=std_logic lab=xx16}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l220 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MX16C
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l223 sig_type=std_logic lab=xx16}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l224 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 300 1000 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 300 970 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l226 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 500 1000 0 0 {name=R2
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 500 970 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l228 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 700 1000 0 0 {name=R3
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 700 970 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1030 0 0 {name=l230 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 900 1000 0 0 {name=R4
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 900 970 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l232 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1100 1000 0 0 {name=R5
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l234 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1300 1000 0 0 {name=R6
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l236 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1500 1000 0 0 {name=R7
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l238 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1700 1000 0 0 {name=R8
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l240 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1900 1000 0 0 {name=R9
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1900 970 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1030 0 0 {name=l242 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 2100 1000 0 0 {name=R10
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l244 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 2300 1000 0 0 {name=R11
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 2300 970 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 1030 0 0 {name=l246 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 2500 1000 0 0 {name=R12
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 2500 970 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 1030 0 0 {name=l248 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 300 1200 0 0 {name=R13
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l250 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 500 1200 0 0 {name=R14
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l252 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 700 1200 0 0 {name=R15
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l254 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 900 1200 0 0 {name=R16
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l256 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1100 1200 0 0 {name=R17
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l258 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1300 1200 0 0 {name=R18
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l260 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1500 1200 0 0 {name=R19
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l262 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1700 1200 0 0 {name=R20
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l264 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1900 1200 0 0 {name=R21
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 1900 1170 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1230 0 0 {name=l266 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 2100 1200 0 0 {name=R22
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l268 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 2300 1200 0 0 {name=R23
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l270 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 2500 1200 0 0 {name=R24
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 2500 1170 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 1230 0 0 {name=l272 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 300 1400 0 0 {name=R25
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l274 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 500 1400 0 0 {name=R26
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l276 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 700 1400 0 0 {name=R27
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 700 1370 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l278 sig_type=std_logic lab=sub}
C {sg13g2_pr/ntap1.sym} 900 1400 0 0 {name=R28
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l280 sig_type=std_logic lab=well}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CC
model=cap_cmim
w=18e-6
l=18e-6
m=8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l100001 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l100002 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 1800 0 0 {name=CB
model=cap_cmim
w=18e-6
l=18e-6
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l100003 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l100004 sig_type=std_logic lab=VSS}
