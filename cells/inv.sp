.subckt inv A Y VDD VSS wn=0.3u wp=0.6u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ; instance size
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ; instance size, about twice wn for equal edges
.ends
