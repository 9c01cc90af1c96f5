v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=C}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPA l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=VDD}
T {long pmos for standby leakage} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=B}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 820 0 0 0 {name=l14 lab=VDD}
T {long pmos for standby leakage} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPC l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 160 0 0 {name=l15 lab=C}
C {devices/lab_pin.sym} 220 130 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 220 190 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} 220 160 0 0 {name=l18 lab=VDD}
T {long pmos for standby leakage} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 160 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 820 130 0 0 {name=l20 lab=Y}
C {devices/lab_pin.sym} 820 190 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} 820 160 0 0 {name=l22 lab=VSS}
T {stack of three sized for the row gate, A is the late input next to Y} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MNB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 320 0 0 {name=l23 lab=B}
C {devices/lab_pin.sym} 220 290 0 0 {name=l24 lab=X1}
C {devices/lab_pin.sym} 220 350 0 0 {name=l25 lab=X2}
C {devices/lab_pin.sym} 220 320 0 0 {name=l26 lab=VSS}
T {stack of three} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MNC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 320 0 0 {name=l27 lab=C}
C {devices/lab_pin.sym} 820 290 0 0 {name=l28 lab=X2}
C {devices/lab_pin.sym} 820 350 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 820 320 0 0 {name=l30 lab=VSS}
T {stack of three} 860 310 0 0 0.2 0.2 {}
