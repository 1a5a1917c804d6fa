* Periphery header. SLEEP high turns HP off and VDDP collapses. The always-on buffer also drives
* HA in the clamp block above the array, and the Q pull-downs of the 16 columns.
.subckt header SLEEP SLP VDD VDDP VSS

* ALWAYS-ON BUFFER
XB1 SLEEP SLPB VDD VSS inv wn=0.15u wp=0.3u l=0.13u ; minimum, it only drives XB2
XB2 SLPB SLP VDD VSS inv wn=1.2u wp=1.2u l=0.13u ; turns both headers on at wake within 0.5 ns, with 16 Q pull-downs

* HEADER
XHP VDDP SLP VDD VDD sg13_lv_pmos w=40u l=0.26u ng=10 ; with the decap holds the read droop near 70 mV at tt, long L cuts the off-current to about 26 nA at ff_hot

* PERIPHERY DECOUPLING
* Gate-oxide capacitors of about 1 pF each supply the charge of the 16 Q drivers and the sense
* amplifiers in a read while HP catches up. They collapse with VDDP in sleep, so leak nothing there.
XDCP1 VSS VDDP VSS VSS sg13_lv_nmos w=20u l=4u ng=4 ; 80 um2, 3 pF in all
XDCP2 VSS VDDP VSS VSS sg13_lv_nmos w=20u l=4u ng=4 ; as XDCP1
XDCP3 VSS VDDP VSS VSS sg13_lv_nmos w=20u l=4u ng=4 ; as XDCP1
.ends
