* KERSA hold latch: follows D while HOLD is low and keeps it while HOLD is high
* QB is the complement of the held value. The blocks make HOLDB from their
* window through one inverter and HOLD through two, so the latch opens no
* sooner than a stage after the window falls.
.subckt kersa_hold D QB HOLD HOLDB VDD VSS

* pass gate
* minimum nmos
XMPN S HOLDB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* twice the nmos width for an even rise
XMPP S HOLD D VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* output inverter
* as kersa_inv, L 0.2 um on the pmos for its leakage
XMOP QB S VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
* as kersa_inv
XMON QB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* keeper
* Long and narrow, so the pass gate overrides it while open.
XMKP S QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
* long and narrow, as its pmos
XMKN S QB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends
