v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPL l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=Q}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 lab=VDD}
T {pull-up, 0.35 um so the 1 node holds against an access device pulling toward a 0.35 VDD bitline at fs} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MNL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 120 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 220 90 0 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} 220 150 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 0 {name=l13 lab=VSS}
T {pull-down, 0.6 um so a read bump from a 0.65 VDD bitline stays small} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPR l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 lab=VDD}
T {pull-up, mirror of MPL} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MNR l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 620 90 0 0 {name=l19 lab=QB}
C {devices/lab_pin.sym} 620 150 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 620 120 0 0 {name=l21 lab=VSS}
T {pull-down, mirror of MNL} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MAL l=0.20u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 280 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 220 250 0 0 {name=l23 lab=BL}
C {devices/lab_pin.sym} 220 310 0 0 {name=l24 lab=Q}
C {devices/lab_pin.sym} 220 280 0 0 {name=l25 lab=VSS}
T {access, 0.2/0.2 um: weak enough for read stability at a 0.35 VDD bitline at fs, strong enough to write against the pull-up at ff, 105 C, where 0.3 um long failed} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=MAR l=0.20u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 280 0 0 {name=l26 lab=WL}
C {devices/lab_pin.sym} 620 250 0 0 {name=l27 lab=BLB}
C {devices/lab_pin.sym} 620 310 0 0 {name=l28 lab=QB}
C {devices/lab_pin.sym} 620 280 0 0 {name=l29 lab=VSS}
T {access, mirror of MAL} 660 270 0 0 0.2 0.2 {}
