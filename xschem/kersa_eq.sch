v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=EQ}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=EQB}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MSN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=EQ}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=BLB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=VSS}
T {pass gate n, long channel so it conducts at VDD/2 at ss and -40 C} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MSP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 120 0 0 {name=l12 lab=EQB}
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 lab=BL}
C {devices/lab_pin.sym} 220 90 0 0 {name=l14 lab=BLB}
C {devices/lab_pin.sym} 220 120 0 0 {name=l15 lab=VDD}
T {pass gate p, twice the n width for mobility} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRL l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=EQ}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=BL}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=VREF}
C {devices/lab_pin.sym} 620 0 0 0 {name=l19 lab=VSS}
T {restore, about 10 kOhm at ss, -40 C with 0.54 V of drive} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MRR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l20 lab=EQ}
C {devices/lab_pin.sym} 620 90 0 0 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 620 150 0 0 {name=l22 lab=VREF}
C {devices/lab_pin.sym} 620 120 0 0 {name=l23 lab=VSS}
T {restore, mirror of MRL} 660 110 0 0 0.2 0.2 {}
