v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=CLK}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MCKP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MCKN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MD0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 0 {name=l9 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MD1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l17 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l20 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MD1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MD2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l25 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MD2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l29 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l32 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MTAP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l33 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l35 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l36 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MTAN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l37 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l38 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l39 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l40 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MTBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l41 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l43 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l44 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MTBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l45 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l47 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l48 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MKAP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 230 0 0 {name=l49 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 200 0 0 {name=l50 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 320 170 0 0 {name=l51 sig_type=std_logic lab=kh}
C {devices/lab_pin.sym} 320 200 0 0 {name=l52 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MKAN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 0 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 480 200 0 0 {name=l54 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 520 230 0 0 {name=l55 sig_type=std_logic lab=kf}
C {devices/lab_pin.sym} 520 200 0 0 {name=l56 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MKBP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 230 0 0 {name=l57 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 680 200 0 0 {name=l58 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 170 0 0 {name=l59 sig_type=std_logic lab=kh}
C {devices/lab_pin.sym} 720 200 0 0 {name=l60 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MKBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 0 {name=l61 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 880 200 0 0 {name=l62 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 230 0 0 {name=l63 sig_type=std_logic lab=kf}
C {devices/lab_pin.sym} 920 200 0 0 {name=l64 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MKH
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l65 sig_type=std_logic lab=kh}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l66 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l68 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MKF
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l69 sig_type=std_logic lab=kf}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l72 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPAP
l=0.13u
w=0.3u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l73 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l74 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l76 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MPAN
l=0.13u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l77 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l78 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l80 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MPBP
l=0.13u
w=0.3u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l81 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l82 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l84 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MPBN
l=0.13u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l85 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l86 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l88 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MXAP
l=0.13u
w=0.3u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l90 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l92 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MXAN
l=0.13u
w=0.15u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l94 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l96 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MXBP
l=0.13u
w=0.3u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 430 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l98 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 320 370 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 400 0 0 {name=l100 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MXBN
l=0.13u
w=0.15u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 370 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 400 0 0 {name=l102 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 520 430 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 400 0 0 {name=l104 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MOAP
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 430 0 0 {name=l105 sig_type=std_logic lab=swp}
C {devices/lab_pin.sym} 680 400 0 0 {name=l106 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 720 370 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 400 0 0 {name=l108 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MOAN
l=0.13u
w=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 0 {name=l109 sig_type=std_logic lab=swp}
C {devices/lab_pin.sym} 880 400 0 0 {name=l110 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 920 430 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l112 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MOBP
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l113 sig_type=std_logic lab=swn}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l114 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l116 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MOBN
l=0.13u
w=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l117 sig_type=std_logic lab=swn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l118 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l120 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l121 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l122 sig_type=std_logic lab=swp}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l123 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l124 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l125 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l126 sig_type=std_logic lab=swn}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l127 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l128 sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 300 600 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 300 570 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 630 0 0 {name=l130 sig_type=std_logic lab=sub}
C {sg13g2_pr/ntap1.sym} 500 600 0 0 {name=R2
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 500 570 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 630 0 0 {name=l132 sig_type=std_logic lab=well}
