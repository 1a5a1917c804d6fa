* A drives the device next to Y. The shared stack node takes half the uncontacted
* diffusion on each side, so both devices carry explicit junction values.
.subckt nand2 A B Y VDD VSS wn=0.4u wp=0.4u
XNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.095u} ad={wn*0.34u} ps=0.19u pd={2*wn+0.68u} ; 2x an inverter NMOS for the two-high stack
XNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.095u} ps={2*wn+0.68u} pd=0.19u ; as XNA
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ; one PMOS pulls up alone
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ; as XPA
.ends
