* KERSA row decoder
.subckt kersa_rowdec RA0 RA1 RA2 RA3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* address hold
* The address is held while WLEN is high, since a reset clears RA in the same
* step as WLEN. WLEN's fall turns the word line off through the row gate and
* its driver, while a new address reaches a row gate only after the hold
* clock, the latch, the predecoder's gate and its driver, so the word line is
* off first by construction.
Xholdb WLEN HOLDB VDD VSS kersa_inv
Xhold HOLDB HOLD VDD VSS kersa_inv
Xhold0 RA0 RA0B HOLD HOLDB VDD VSS kersa_hold
Xhold1 RA1 RA1B HOLD HOLDB VDD VSS kersa_hold
Xhold2 RA2 RA2B HOLD HOLDB VDD VSS kersa_hold
Xhold3 RA3 RA3B HOLD HOLDB VDD VSS kersa_hold

* held address
Xtrue0 RA0B RA0T VDD VSS kersa_inv
Xtrue1 RA1B RA1T VDD VSS kersa_inv
Xtrue2 RA2B RA2T VDD VSS kersa_inv
Xtrue3 RA3B RA3T VDD VSS kersa_inv

* low pair; each low line drives four row gates, so two inverters in parallel
Xlow0 RA1B RA0B PLB0 VDD VSS kersa_nand2
Xlow1 RA1B RA0T PLB1 VDD VSS kersa_nand2
Xlow2 RA1T RA0B PLB2 VDD VSS kersa_nand2
Xlow3 RA1T RA0T PLB3 VDD VSS kersa_nand2
Xlowdrv0a PLB0 PL0 VDD VSS kersa_inv
Xlowdrv0b PLB0 PL0 VDD VSS kersa_inv
Xlowdrv1a PLB1 PL1 VDD VSS kersa_inv
Xlowdrv1b PLB1 PL1 VDD VSS kersa_inv
Xlowdrv2a PLB2 PL2 VDD VSS kersa_inv
Xlowdrv2b PLB2 PL2 VDD VSS kersa_inv
Xlowdrv3a PLB3 PL3 VDD VSS kersa_inv
Xlowdrv3b PLB3 PL3 VDD VSS kersa_inv

* high pair
Xhigh0 RA3B RA2B PHB0 VDD VSS kersa_nand2
Xhigh1 RA3B RA2T PHB1 VDD VSS kersa_nand2
Xhigh2 RA3T RA2B PHB2 VDD VSS kersa_nand2
Xhigh3 RA3T RA2T PHB3 VDD VSS kersa_nand2
Xhighdrv0 PHB0 PH0 VDD VSS kersa_inv
Xhighdrv1 PHB1 PH1 VDD VSS kersa_inv
Xhighdrv2 PHB2 PH2 VDD VSS kersa_inv
Xhighdrv3 PHB3 PH3 VDD VSS kersa_inv

* predecode line wiring
CPL0 PL0 VSS 5f
CPL1 PL1 VSS 5f
CPL2 PL2 VSS 5f
CPL3 PL3 VSS 5f
CPH0 PH0 VSS 5f
CPH1 PH1 VSS 5f
CPH2 PH2 VSS 5f
CPH3 PH3 VSS 5f

* row gates and word-line drivers
* WLEN waits for the EQ line in the control block, so it gates the row gates
* directly, two stages from the word line, while the predecoders settle on the
* address during equalize. It sits next to the output in each stack.
Xrow0 WLEN PL0 PH0 WLB0 VDD VSS kersa_nand3
Xdrv0 WLB0 WL0 VDD VSS kersa_wldrv
Xrow1 WLEN PL1 PH0 WLB1 VDD VSS kersa_nand3
Xdrv1 WLB1 WL1 VDD VSS kersa_wldrv
Xrow2 WLEN PL2 PH0 WLB2 VDD VSS kersa_nand3
Xdrv2 WLB2 WL2 VDD VSS kersa_wldrv
Xrow3 WLEN PL3 PH0 WLB3 VDD VSS kersa_nand3
Xdrv3 WLB3 WL3 VDD VSS kersa_wldrv
Xrow4 WLEN PL0 PH1 WLB4 VDD VSS kersa_nand3
Xdrv4 WLB4 WL4 VDD VSS kersa_wldrv
Xrow5 WLEN PL1 PH1 WLB5 VDD VSS kersa_nand3
Xdrv5 WLB5 WL5 VDD VSS kersa_wldrv
Xrow6 WLEN PL2 PH1 WLB6 VDD VSS kersa_nand3
Xdrv6 WLB6 WL6 VDD VSS kersa_wldrv
Xrow7 WLEN PL3 PH1 WLB7 VDD VSS kersa_nand3
Xdrv7 WLB7 WL7 VDD VSS kersa_wldrv
Xrow8 WLEN PL0 PH2 WLB8 VDD VSS kersa_nand3
Xdrv8 WLB8 WL8 VDD VSS kersa_wldrv
Xrow9 WLEN PL1 PH2 WLB9 VDD VSS kersa_nand3
Xdrv9 WLB9 WL9 VDD VSS kersa_wldrv
Xrow10 WLEN PL2 PH2 WLB10 VDD VSS kersa_nand3
Xdrv10 WLB10 WL10 VDD VSS kersa_wldrv
Xrow11 WLEN PL3 PH2 WLB11 VDD VSS kersa_nand3
Xdrv11 WLB11 WL11 VDD VSS kersa_wldrv
Xrow12 WLEN PL0 PH3 WLB12 VDD VSS kersa_nand3
Xdrv12 WLB12 WL12 VDD VSS kersa_wldrv
Xrow13 WLEN PL1 PH3 WLB13 VDD VSS kersa_nand3
Xdrv13 WLB13 WL13 VDD VSS kersa_wldrv
Xrow14 WLEN PL2 PH3 WLB14 VDD VSS kersa_nand3
Xdrv14 WLB14 WL14 VDD VSS kersa_wldrv
Xrow15 WLEN PL3 PH3 WLB15 VDD VSS kersa_nand3
Xdrv15 WLB15 WL15 VDD VSS kersa_wldrv
.ends
