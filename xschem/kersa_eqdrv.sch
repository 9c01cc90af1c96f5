v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {raises EQ at the start of P3, 8 um for four in parallel; L 0.2 um for standby} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l10 lab=Y}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {skewed for the fall: four in parallel take the EQ line below 10% of VDD in under 0.1 ns at ss, -40 C} 860 -10 0 0 0.2 0.2 {}
