v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BL1}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=BL2}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=BL3}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=BLB0}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=BLB1}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=BLB2}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=BLB3}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=DL}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=DLB}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=CS0}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=CS1}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=CS2}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=CS3}
C {devices/iopin.sym} 0 560 0 0 {name=p15 lab=CSB0}
C {devices/iopin.sym} 0 600 0 0 {name=p16 lab=CSB1}
C {devices/iopin.sym} 0 640 0 0 {name=p17 lab=CSB2}
C {devices/iopin.sym} 0 680 0 0 {name=p18 lab=CSB3}
C {devices/iopin.sym} 0 720 0 0 {name=p19 lab=EQ}
C {devices/iopin.sym} 0 760 0 0 {name=p20 lab=EQB}
C {devices/iopin.sym} 0 800 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 0 840 0 0 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MTN0 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l23 lab=CS0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l24 lab=BL0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l25 lab=DL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l26 lab=VSS}
T {mux leg n, 0.3 um for a mid-rail read split at ss} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MTP0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 120 0 0 {name=l27 lab=CSB0}
C {devices/lab_pin.sym} 220 150 0 0 {name=l28 lab=BL0}
C {devices/lab_pin.sym} 220 90 0 0 {name=l29 lab=DL}
C {devices/lab_pin.sym} 220 120 0 0 {name=l30 lab=VDD}
T {mux leg p, carries the write's high side} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MBN0 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 240 0 0 {name=l31 lab=CS0}
C {devices/lab_pin.sym} 220 210 0 0 {name=l32 lab=BLB0}
C {devices/lab_pin.sym} 220 270 0 0 {name=l33 lab=DLB}
C {devices/lab_pin.sym} 220 240 0 0 {name=l34 lab=VSS}
T {mux leg n, mirror} 260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=MBP0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 360 0 0 {name=l35 lab=CSB0}
C {devices/lab_pin.sym} 220 390 0 0 {name=l36 lab=BLB0}
C {devices/lab_pin.sym} 220 330 0 0 {name=l37 lab=DLB}
C {devices/lab_pin.sym} 220 360 0 0 {name=l38 lab=VDD}
T {mux leg p, mirror} 260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l39 lab=CS1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l40 lab=BL1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l41 lab=DL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l42 lab=VSS}
T {mux leg n, 0.3 um for a mid-rail read split at ss} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MTP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l43 lab=CSB1}
C {devices/lab_pin.sym} 620 150 0 0 {name=l44 lab=BL1}
C {devices/lab_pin.sym} 620 90 0 0 {name=l45 lab=DL}
C {devices/lab_pin.sym} 620 120 0 0 {name=l46 lab=VDD}
T {mux leg p, carries the write's high side} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MBN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 240 0 0 {name=l47 lab=CS1}
C {devices/lab_pin.sym} 620 210 0 0 {name=l48 lab=BLB1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l49 lab=DLB}
C {devices/lab_pin.sym} 620 240 0 0 {name=l50 lab=VSS}
T {mux leg n, mirror} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=MBP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 360 0 0 {name=l51 lab=CSB1}
C {devices/lab_pin.sym} 620 390 0 0 {name=l52 lab=BLB1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l53 lab=DLB}
C {devices/lab_pin.sym} 620 360 0 0 {name=l54 lab=VDD}
T {mux leg p, mirror} 660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MTN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l55 lab=CS2}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l56 lab=BL2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l57 lab=DL}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l58 lab=VSS}
T {mux leg n, 0.3 um for a mid-rail read split at ss} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MTP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 120 0 0 {name=l59 lab=CSB2}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l60 lab=BL2}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l61 lab=DL}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l62 lab=VDD}
T {mux leg p, carries the write's high side} 1060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MBN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 240 0 0 {name=l63 lab=CS2}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l64 lab=BLB2}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l65 lab=DLB}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l66 lab=VSS}
T {mux leg n, mirror} 1060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=MBP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 360 0 0 {name=l67 lab=CSB2}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l68 lab=BLB2}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l69 lab=DLB}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l70 lab=VDD}
T {mux leg p, mirror} 1060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MTN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l71 lab=CS3}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l72 lab=BL3}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l73 lab=DL}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l74 lab=VSS}
T {mux leg n, 0.3 um for a mid-rail read split at ss} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=MTP3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l75 lab=CSB3}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l76 lab=BL3}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l77 lab=DL}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l78 lab=VDD}
T {mux leg p, carries the write's high side} 1460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MBN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l79 lab=CS3}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l80 lab=BLB3}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l81 lab=DLB}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l82 lab=VSS}
T {mux leg n, mirror} 1460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 360 0 0 {name=MBP3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l83 lab=CSB3}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l84 lab=BLB3}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l85 lab=DLB}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l86 lab=VDD}
T {mux leg p, mirror} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MEN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 520 0 0 {name=l87 lab=EQ}
C {devices/lab_pin.sym} 220 490 0 0 {name=l88 lab=DL}
C {devices/lab_pin.sym} 220 550 0 0 {name=l89 lab=DLB}
C {devices/lab_pin.sym} 220 520 0 0 {name=l90 lab=VSS}
T {DL-DLB equalizer, long channel for VDD/2} 260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 640 0 0 {name=l91 lab=EQB}
C {devices/lab_pin.sym} 220 670 0 0 {name=l92 lab=DL}
C {devices/lab_pin.sym} 220 610 0 0 {name=l93 lab=DLB}
C {devices/lab_pin.sym} 220 640 0 0 {name=l94 lab=VDD}
T {DL-DLB equalizer p} 260 630 0 0 0.2 0.2 {}
