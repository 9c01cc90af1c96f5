* KERSA slice: four columns to one output bit
.subckt kersa_slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VREF EQ EQB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE SEB LE LEB RST RSTB OLE OLEB WEN WENB D DOUT VDD VSS

* equalizers
Xeq0 BL0 BLB0 EQ EQB VREF VDD VSS kersa_eq
Xeq1 BL1 BLB1 EQ EQB VREF VDD VSS kersa_eq
Xeq2 BL2 BLB2 EQ EQB VREF VDD VSS kersa_eq
Xeq3 BL3 BLB3 EQ EQB VREF VDD VSS kersa_eq

* read and write path
Xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 DL DLB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 EQ EQB VDD VSS kersa_colmux
Xwdrv DL DLB D WEN WENB VDD VSS kersa_wdrv
Xsa DL DLB SE SEB LE LEB RST RSTB SP SN VDD VSS kersa_sa
Xdout SP SN LE LEB OLE OLEB DOUT VDD VSS kersa_dout
.ends
