v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=DLB}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=D}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=WEN}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=WENB}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=D}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=DB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=VDD}
T {data inverter} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 120 0 0 {name=l12 lab=D}
C {devices/lab_pin.sym} 220 90 0 0 {name=l13 lab=DB}
C {devices/lab_pin.sym} 220 150 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 0 {name=l15 lab=VSS}
T {data inverter} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MLP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=DB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l17 lab=LP1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l19 lab=VDD}
T {DL pull-up, stacked pair drives DL, mux and BL within 0.1 ns} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MLP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l20 lab=WENB}
C {devices/lab_pin.sym} 620 150 0 0 {name=l21 lab=DL}
C {devices/lab_pin.sym} 620 90 0 0 {name=l22 lab=LP1}
C {devices/lab_pin.sym} 620 120 0 0 {name=l23 lab=VDD}
T {enable of the DL pull-up} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MLN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 240 0 0 {name=l24 lab=WEN}
C {devices/lab_pin.sym} 620 210 0 0 {name=l25 lab=DL}
C {devices/lab_pin.sym} 620 270 0 0 {name=l26 lab=LN1}
C {devices/lab_pin.sym} 620 240 0 0 {name=l27 lab=VSS}
T {enable of the DL pull-down} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MLN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 360 0 0 {name=l28 lab=DB}
C {devices/lab_pin.sym} 620 330 0 0 {name=l29 lab=LN1}
C {devices/lab_pin.sym} 620 390 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 620 360 0 0 {name=l31 lab=VSS}
T {DL pull-down, pulls BL to ground through the mux leg} 660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MRP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l32 lab=D}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l33 lab=RP1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l35 lab=VDD}
T {DLB pull-up, mirror} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MRP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 120 0 0 {name=l36 lab=WENB}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l37 lab=DLB}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l38 lab=RP1}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l39 lab=VDD}
T {enable, mirror} 1060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MRN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 240 0 0 {name=l40 lab=WEN}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l41 lab=DLB}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l42 lab=RN1}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l43 lab=VSS}
T {enable, mirror} 1060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MRN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 360 0 0 {name=l44 lab=D}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l45 lab=RN1}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l47 lab=VSS}
T {DLB pull-down, mirror} 1060 350 0 0 0.2 0.2 {}
