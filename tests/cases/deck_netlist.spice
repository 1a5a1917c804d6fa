* netlist that defines inv
.subckt INV A Y VDD VSS
.ends
