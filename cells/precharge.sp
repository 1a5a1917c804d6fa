.subckt precharge BL BLB PRE_B VDDP
XPBL BL PRE_B VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ; 20 fF from ground to within 10 mV in 2 ns at ss_cold
XPBLB BLB PRE_B VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ; as XPBL
XPEQ BL PRE_B BLB VDDP sg13_lv_pmos w=0.2u l=0.13u ; equal to 5 mV before the pull-ups finish
.ends
