* The enable device sits next to the bitline to keep the bitline off the
* data register's switching node.
.subckt write_driver BL BLB DQ DQB WEN VSS
XNENB BL WEN bl_mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.057p ad=0.204p ps=0.19u pd=1.88u ; 20 fF to 0.1 V in 1 ns at sf_cold
XNDB bl_mid DQB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.057p ps=1.88u pd=0.19u ; as XNENB
XNENBB BLB WEN blb_mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.057p ad=0.204p ps=0.19u pd=1.88u ; as XNENB
XNDBB blb_mid DQ VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.057p ps=1.88u pd=0.19u ; as XNENB
.ends
