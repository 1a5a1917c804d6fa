* A drives the device next to Y, so the latest input goes on A.
.subckt nand3 A B C Y VDD VSS wn=0.6u wp=0.4u
XNA Y A upper VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.095u} ad={wn*0.34u} ps=0.19u pd={2*wn+0.68u} ; 3x an inverter NMOS for the three-high stack
XNB upper B lower VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.095u} ad={wn*0.095u} ps=0.19u pd=0.19u ; as XNA, both sides shared
XNC lower C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.095u} ps={2*wn+0.68u} pd=0.19u ; as XNA
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ; one PMOS pulls up alone
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ; as XPA
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ; as XPA
.ends
