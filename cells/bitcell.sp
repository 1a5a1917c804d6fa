* 6T bitcell, sized from the bitcell front (row 1, the least leakage that meets both margins).
* Junction areas are the kit's own from w and ng, as the search took them.
.subckt bitcell BL BLB WL VDDA VSS
XPD1 q qb VSS VSS sg13_lv_nmos w=0.32u l=0.13u ; cell ratio 1.7 over AX for RNM at fs_hot, minimum L leaks least
XPU1 q qb VDDA VDDA sg13_lv_pmos w=0.27u l=0.47u ; long and weak: write trip at sf_cold and the PMOS share of leakage
XAX1 BL WL q VSS sg13_lv_nmos w=0.19u l=0.14u ; read current against RNM, near-minimum L for leakage
XPD2 qb q VSS VSS sg13_lv_nmos w=0.32u l=0.13u ; as XPD1
XPU2 qb q VDDA VDDA sg13_lv_pmos w=0.27u l=0.47u ; as XPU1
XAX2 BLB WL qb VSS sg13_lv_nmos w=0.19u l=0.14u ; as XAX1
.ends
