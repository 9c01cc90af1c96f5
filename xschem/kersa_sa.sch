v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=DLB}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=SE}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=SEB}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=LE}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=LEB}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=RST}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=RSTB}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=SP}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=SN}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=SE}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l14 lab=DL}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=SP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
T {input switch n, 0.3 um to pass VDD/2 at ss} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MIP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 120 0 0 {name=l17 lab=SEB}
C {devices/lab_pin.sym} 220 150 0 0 {name=l18 lab=DL}
C {devices/lab_pin.sym} 220 90 0 0 {name=l19 lab=SP}
C {devices/lab_pin.sym} 220 120 0 0 {name=l20 lab=VDD}
T {input switch p} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MIN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=SE}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l22 lab=DLB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=SN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
T {input switch n, mirror} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MIP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l25 lab=SEB}
C {devices/lab_pin.sym} 620 150 0 0 {name=l26 lab=DLB}
C {devices/lab_pin.sym} 620 90 0 0 {name=l27 lab=SN}
C {devices/lab_pin.sym} 620 120 0 0 {name=l28 lab=VDD}
T {input switch p, mirror} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MLP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 280 0 0 {name=l29 lab=SN}
C {devices/lab_pin.sym} 220 310 0 0 {name=l30 lab=SP}
C {devices/lab_pin.sym} 220 250 0 0 {name=l31 lab=TOP}
C {devices/lab_pin.sym} 220 280 0 0 {name=l32 lab=VDD}
T {latch p, 0.6 um2 for about 3 mV of offset} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MLN1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l33 lab=SN}
C {devices/lab_pin.sym} 220 370 0 0 {name=l34 lab=SP}
C {devices/lab_pin.sym} 220 430 0 0 {name=l35 lab=BOT}
C {devices/lab_pin.sym} 220 400 0 0 {name=l36 lab=VSS}
T {latch n, 0.6 um2 for about 7 mV of offset} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 280 0 0 {name=MLP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 280 0 0 {name=l37 lab=SP}
C {devices/lab_pin.sym} 620 310 0 0 {name=l38 lab=SN}
C {devices/lab_pin.sym} 620 250 0 0 {name=l39 lab=TOP}
C {devices/lab_pin.sym} 620 280 0 0 {name=l40 lab=VDD}
T {latch p, mirror} 660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MLN2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l41 lab=SP}
C {devices/lab_pin.sym} 620 370 0 0 {name=l42 lab=SN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l43 lab=BOT}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 lab=VSS}
T {latch n, mirror} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 280 0 0 {name=MHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 280 0 0 {name=l45 lab=LEB}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l46 lab=TOP}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l48 lab=VDD}
T {head, regenerates to the rail within 0.4 ns at ss} 1060 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MFT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l49 lab=LE}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l50 lab=BOT}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l52 lab=VSS}
T {foot} 1060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MRN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l53 lab=RST}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l54 lab=SP}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l55 lab=SN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l56 lab=VSS}
T {reset short of SP and SN during equalize} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MRP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 120 0 0 {name=l57 lab=RSTB}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l58 lab=SP}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l59 lab=SN}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l60 lab=VDD}
T {reset short p} 1060 110 0 0 0.2 0.2 {}
