v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=WLB}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=WLB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=WL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {rises the word line within 0.1 ns of its row gate at ss, L 0.2 um because 16 of these are off in standby} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=WLB}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l10 lab=WL}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {holds the word line low} 860 -10 0 0 0.2 0.2 {}
