* KERSA macro: 64 x 4 mid-rail SRAM
.subckt kersa_macro EQI WLENI SEI SAENI OLEI WENI RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3
+ DOUT0 DOUT1 DOUT2 DOUT3 VREF VDD VSS

* control, decode and data hold
Xctrl EQI WLENI SEI SAENI OLEI WENI CA0 CA1 EQ EQB WLEN SE SEB LE LEB RST RSTB OLE OLEB
+ WEN WENB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 VDD VSS kersa_ctrl
Xrowdec RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS kersa_rowdec
Xdhold D0 D1 D2 D3 WEN DH0 DH1 DH2 DH3 VDD VSS kersa_dhold

* array
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS kersa_array

* slices, bit b on physical columns 4b to 4b+3
Xslice0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VREF EQ EQB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE SEB LE LEB RST RSTB OLE OLEB WEN WENB DH0 DOUT0 VDD VSS kersa_slice
Xslice1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 VREF EQ EQB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE SEB LE LEB RST RSTB OLE OLEB WEN WENB DH1 DOUT1 VDD VSS kersa_slice
Xslice2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 VREF EQ EQB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE SEB LE LEB RST RSTB OLE OLEB WEN WENB DH2 DOUT2 VDD VSS kersa_slice
Xslice3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 VREF EQ EQB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE SEB LE LEB RST RSTB OLE OLEB WEN WENB DH3 DOUT3 VDD VSS kersa_slice

* VREF reservoir over the array
* About 2.4 pF of MIM at 1.5 fF/um2. It carries each equalize's charge, so the
* bench reference's 5 kOhm only supplies the average.
Xreservoir VREF VSS cap_cmim w=40u l=40u
.ends
