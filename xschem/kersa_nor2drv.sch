v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPA l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=P}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 lab=VDD}
T {stack of two at twice the driver's pmos width; A is the early input, at the rail} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=P}
C {devices/lab_pin.sym} 820 30 0 0 {name=l12 lab=Y}
C {devices/lab_pin.sym} 820 0 0 0 {name=l13 lab=VDD}
T {B is the late input, next to the output; long pmos for standby leakage} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 160 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 lab=Y}
C {devices/lab_pin.sym} 220 190 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 220 160 0 0 {name=l17 lab=VSS}
T {as the driver's nmos} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 160 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 820 130 0 0 {name=l19 lab=Y}
C {devices/lab_pin.sym} 820 190 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 820 160 0 0 {name=l21 lab=VSS}
T {as the driver's nmos} 860 150 0 0 0.2 0.2 {}
