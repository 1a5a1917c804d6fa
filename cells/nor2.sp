* A drives the device next to Y. The shared PMOS stack node is split as in nand2.
.subckt nor2 A B Y VDD VSS wn=0.3u wp=1.2u
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ; one NMOS pulls down alone
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ; as XNA
XPA Y A mid VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.095u} ad={wp*0.34u} ps=0.19u pd={2*wp+0.68u} ; 2x an inverter PMOS for the two-high stack
XPB mid B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.095u} ps={2*wp+0.68u} pd=0.19u ; as XPA
.ends
