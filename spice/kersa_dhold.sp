* KERSA data hold: the four data bits, kept while WEN is high
.subckt kersa_dhold DI0 DI1 DI2 DI3 WEN D0 D1 D2 D3 VDD VSS

* hold clocks
* Taken from the WEN line itself. WEN's fall turns the write driver's stack
* off at once, while new data reaches it only after the clock inverter, the
* latch and the data driver, so no data change meets an enabled driver.
Xholdb WEN HOLDB VDD VSS kersa_inv
Xhold HOLDB HOLD VDD VSS kersa_inv

* latches and data drivers
Xhold0 DI0 DB0 HOLD HOLDB VDD VSS kersa_hold
Xdrv0 DB0 D0 VDD VSS kersa_inv
Xhold1 DI1 DB1 HOLD HOLDB VDD VSS kersa_hold
Xdrv1 DB1 D1 VDD VSS kersa_inv
Xhold2 DI2 DB2 HOLD HOLDB VDD VSS kersa_hold
Xdrv2 DB2 D2 VDD VSS kersa_inv
Xhold3 DI3 DB3 HOLD HOLDB VDD VSS kersa_hold
Xdrv3 DB3 D3 VDD VSS kersa_inv
.ends
