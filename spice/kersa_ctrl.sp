* KERSA control: buffered windows, latch and output enables, column selects
* Every line is driven by a kersa_ctrldrv, LE by a NOR driver. The true line
* takes two stages and the complement one, so each pair skews by one stage.
.subckt kersa_ctrl EQI WLENI SEI SAENI OLEI WENI CA0 CA1 EQ EQB WLEN SE SEB LE LEB RST RSTB OLE OLEB
+ WEN WENB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 VDD VSS

* equalize
* EQ carries 16 equalizers and four DL-DLB equalizers, about 500 fF. Its fall
* opens the word line, so EQ takes one fall-skewed driver a slice behind a
* two-driver first stage, and falls below 10% of VDD about 0.35 ns after its
* input at ss, -40 C.
Xeqi0 EQI EQN VDD VSS kersa_ctrldrv
Xeqi1 EQI EQN VDD VSS kersa_ctrldrv
Xeq0 EQN EQ VDD VSS kersa_eqdrv
Xeq1 EQN EQ VDD VSS kersa_eqdrv
Xeq2 EQN EQ VDD VSS kersa_eqdrv
Xeq3 EQN EQ VDD VSS kersa_eqdrv
Xeqb0 EQI EQB VDD VSS kersa_ctrldrv
Xeqb1 EQI EQB VDD VSS kersa_ctrldrv
Xeqb2 EQI EQB VDD VSS kersa_ctrldrv

* word line enable
* WLEN is a NOR of the EQ line itself and WLENI's complement, so no word line
* rises while the equalizer still holds the bitlines. The NOR trips only once
* EQ is near its threshold, and the row gate and word-line driver behind it
* give EQ the rest of its fall.
Xwleni WLENI WLENB VDD VSS kersa_inv
Xwlen WLENB EQ WLEN VDD VSS kersa_nor2drv

* sample switches
* SE takes a driver-sized first stage and two drivers, as its line carries the
* LE NOR gate besides the four SA switches, and LE waits for its fall.
Xsei SEI SEN VDD VSS kersa_ctrldrv
Xse0 SEN SE VDD VSS kersa_ctrldrv
Xse1 SEN SE VDD VSS kersa_ctrldrv
Xseb SEI SEB VDD VSS kersa_ctrldrv

* latch enable
* The LE driver is a NOR of the buffered SE line itself and SAEN's
* complement, so LE rises only once the SE line is low, after SEB has already
* risen: both sample switches are open by gate delays at every corner. LEB
* follows LE through one driver, so the foot fires first.
Xsaeni SAENI SAENB VDD VSS kersa_inv
Xle SAENB SE LE VDD VSS kersa_nor2drv
Xleb LE LEB VDD VSS kersa_ctrldrv

* latch reset, during EQ while the latch is off
Xrstnand EQI LEB RSTN VDD VSS kersa_nand2
Xrst RSTN RST VDD VSS kersa_ctrldrv
Xrsti RSTN RSTP VDD VSS kersa_inv
Xrstb RSTP RSTB VDD VSS kersa_ctrldrv

* output latch enable
* OLE follows the buffered LE line, so the output latch opens after the
* sense latch has fired.
Xolenand OLEI LE OLEN VDD VSS kersa_nand2
Xole OLEN OLE VDD VSS kersa_ctrldrv
Xolei OLEN OLEP VDD VSS kersa_inv
Xoleb OLEP OLEB VDD VSS kersa_ctrldrv

* write enable
Xweni WENI WENN VDD VSS kersa_inv
Xwen WENN WEN VDD VSS kersa_ctrldrv
Xwenb WENI WENB VDD VSS kersa_ctrldrv

* column address hold
* The column address is held while the WEN line is high. WEN's fall turns the
* write drivers off at once, while a new column reaches the mux only after the
* hold clock, the latch, the select gate and its driver, so no column change
* meets an enabled write driver.
Xcaholdb WEN CAHOLDB VDD VSS kersa_inv
Xcahold CAHOLDB CAHOLD VDD VSS kersa_inv
Xca0 CA0 CA0B CAHOLD CAHOLDB VDD VSS kersa_hold
Xca1 CA1 CA1B CAHOLD CAHOLDB VDD VSS kersa_hold
Xca0t CA0B CA0T VDD VSS kersa_inv
Xca1t CA1B CA1T VDD VSS kersa_inv

* column selects
Xcs0nand CA1B CA0B CSN0 VDD VSS kersa_nand2
Xcs1nand CA1B CA0T CSN1 VDD VSS kersa_nand2
Xcs2nand CA1T CA0B CSN2 VDD VSS kersa_nand2
Xcs3nand CA1T CA0T CSN3 VDD VSS kersa_nand2
Xcs0 CSN0 CS0 VDD VSS kersa_ctrldrv
Xcs1 CSN1 CS1 VDD VSS kersa_ctrldrv
Xcs2 CSN2 CS2 VDD VSS kersa_ctrldrv
Xcs3 CSN3 CS3 VDD VSS kersa_ctrldrv
Xcsi0 CSN0 CSP0 VDD VSS kersa_inv
Xcsi1 CSN1 CSP1 VDD VSS kersa_inv
Xcsi2 CSN2 CSP2 VDD VSS kersa_inv
Xcsi3 CSN3 CSP3 VDD VSS kersa_inv
Xcsb0 CSP0 CSB0 VDD VSS kersa_ctrldrv
Xcsb1 CSP1 CSB1 VDD VSS kersa_ctrldrv
Xcsb2 CSP2 CSB2 VDD VSS kersa_ctrldrv
Xcsb3 CSP3 CSB3 VDD VSS kersa_ctrldrv

* wiring to the slice row
* The slices' extraction holds each line's run inside a slice, but not the bus
* that joins the four slices to this block: about 56 um (four 12.8 um slices
* and the run to the first) of Metal4, 0.2 um lines at the slices' 0.45 um
* line pitch. The kit's Magic extraction rules give about 0.06 fF/um to the
* substrate and 0.16 fF/um to each neighbour, so about 20 fF a line. WLEN
* runs along the 16 row gates of the decoder.
CEQ EQ VSS 20f
CEQB EQB VSS 20f
CWLEN WLEN VSS 20f
CSE SE VSS 20f
CSEB SEB VSS 20f
CLE LE VSS 20f
CLEB LEB VSS 20f
CRST RST VSS 20f
CRSTB RSTB VSS 20f
COLE OLE VSS 20f
COLEB OLEB VSS 20f
CWEN WEN VSS 20f
CWENB WENB VSS 20f
CCS0 CS0 VSS 20f
CCS1 CS1 VSS 20f
CCS2 CS2 VSS 20f
CCS3 CS3 VSS 20f
CCSB0 CSB0 VSS 20f
CCSB1 CSB1 VSS 20f
CCSB2 CSB2 VSS 20f
CCSB3 CSB3 VSS 20f
.ends
