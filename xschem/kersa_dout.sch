v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=SP}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=SN}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=LE}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=LEB}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=OLE}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=OLEB}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=DOUT}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MAH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=LEB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=AH}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=VDD}
T {head, on with the sense latch so the inverters settle as it fires; off in standby, where SP and SN rest near mid-rail} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 120 0 0 {name=l12 lab=SP}
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 lab=SPB}
C {devices/lab_pin.sym} 220 90 0 0 {name=l14 lab=AH}
C {devices/lab_pin.sym} 220 120 0 0 {name=l15 lab=VDD}
T {isolating inverter on SP; twice the first cut, as the drawn SP and SN carry 10 fF} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 240 0 0 {name=l16 lab=SP}
C {devices/lab_pin.sym} 220 210 0 0 {name=l17 lab=SPB}
C {devices/lab_pin.sym} 220 270 0 0 {name=l18 lab=AF}
C {devices/lab_pin.sym} 220 240 0 0 {name=l19 lab=VSS}
T {isolating inverter on SP} 260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MAF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 360 0 0 {name=l20 lab=LE}
C {devices/lab_pin.sym} 220 330 0 0 {name=l21 lab=AF}
C {devices/lab_pin.sym} 220 390 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 220 360 0 0 {name=l23 lab=VSS}
T {foot, on with the sense latch} 260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MBH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l24 lab=LEB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l25 lab=BH}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l27 lab=VDD}
T {head, mirror: SN sees the same load as SP} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l28 lab=SN}
C {devices/lab_pin.sym} 620 150 0 0 {name=l29 lab=SNB}
C {devices/lab_pin.sym} 620 90 0 0 {name=l30 lab=BH}
C {devices/lab_pin.sym} 620 120 0 0 {name=l31 lab=VDD}
T {isolating inverter on SN} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 240 0 0 {name=l32 lab=SN}
C {devices/lab_pin.sym} 620 210 0 0 {name=l33 lab=SNB}
C {devices/lab_pin.sym} 620 270 0 0 {name=l34 lab=BF}
C {devices/lab_pin.sym} 620 240 0 0 {name=l35 lab=VSS}
T {isolating inverter on SN} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MBF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 360 0 0 {name=l36 lab=LE}
C {devices/lab_pin.sym} 620 330 0 0 {name=l37 lab=BF}
C {devices/lab_pin.sym} 620 390 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 620 360 0 0 {name=l39 lab=VSS}
T {foot, mirror} 660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MTXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l40 lab=OLE}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l41 lab=SPB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l42 lab=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l43 lab=VSS}
T {latch input gate, 1 um to charge the drawn output latch within 0.3 ns at ss} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MTXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 120 0 0 {name=l44 lab=OLEB}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l45 lab=SPB}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l47 lab=VDD}
T {latch input gate} 1060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MTYN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 240 0 0 {name=l48 lab=OLE}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l49 lab=SNB}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l50 lab=XB}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l51 lab=VSS}
T {latch input gate, complement side} 1060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=MTYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 360 0 0 {name=l52 lab=OLEB}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l53 lab=SNB}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l54 lab=XB}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l55 lab=VDD}
T {latch input gate, complement side} 1060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MKXP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l56 lab=XB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l59 lab=VDD}
T {keeper, weak so the input gates overwrite it} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MKXN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l60 lab=XB}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l61 lab=X}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l63 lab=VSS}
T {keeper} 1460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MKYP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l64 lab=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l65 lab=XB}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l67 lab=VDD}
T {keeper} 1460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MKYN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l68 lab=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l69 lab=XB}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l71 lab=VSS}
T {keeper} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l72 lab=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l73 lab=DOUT}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l75 lab=VDD}
T {driver for a flip-flop D pin and 10 fF} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l76 lab=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l77 lab=DOUT}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l79 lab=VSS}
T {driver} 1860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MCA l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l80 lab=LEB}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l81 lab=SPB}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l82 lab=CA}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l83 lab=VSS}
T {output clear: with the sense latch off and the output latch closed, SPB starts every read low, so its old level cannot kick SP; long and weak, as it has all of equalize} 2260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=MCB l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l84 lab=OLEB}
C {devices/lab_pin.sym} 2220 90 0 0 {name=l85 lab=CA}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l87 lab=VSS}
T {output clear, off while the output latch is open} 2260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=MDA l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l88 lab=LEB}
C {devices/lab_pin.sym} 2220 210 0 0 {name=l89 lab=SNB}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l90 lab=DA}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l91 lab=VSS}
T {output clear, mirror for SNB} 2260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 360 0 0 {name=MDB l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l92 lab=OLEB}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l93 lab=DA}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l95 lab=VSS}
T {output clear, mirror} 2260 350 0 0 0.2 0.2 {}
