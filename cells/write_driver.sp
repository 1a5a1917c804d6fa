* D passes the same delay copy as the decoder inputs, so its setup and hold
* match theirs. The enable device sits next to the bitline to keep the
* bitline off the data register's switching node.
.subckt write_driver BL BLB D CKR WEN VDDP VSS

* DATA REGISTER
XD1 D data_n VDDP VSS inv wn=0.15u wp=0.2u l=0.6u ; long and weak: D arrives after CKR at every corner, as the decoder inputs
XD2 data_n data_late VDDP VSS inv wn=0.3u wp=0.45u ; restores the slow edge of XD1
XREG data_late CKR VDDP data_q data_qb VDDP VSS dff

* PULL-DOWN STACKS
XNENB BL WEN bl_mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.057p ad=0.204p ps=0.19u pd=1.88u ; 20 fF to 0.1 V in 1 ns at sf_cold
XNDB bl_mid data_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.057p ps=1.88u pd=0.19u ; as XNENB
XNENBB BLB WEN blb_mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.057p ad=0.204p ps=0.19u pd=1.88u ; as XNENB
XNDBB blb_mid data_q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.057p ps=1.88u pd=0.19u ; as XNENB
.ends
