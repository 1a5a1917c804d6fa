* Sleep header. SLEEP high turns HA and HP off, VDDP collapses, and the diode stack holds VDDA a
* few subthreshold drops below VDD on the array's own leakage.
.subckt sleep_header SLEEP SLP VDD VDDA VDDP VSS

* ALWAYS-ON BUFFER
XB1 SLEEP SLPB VDD VSS inv wn=0.15u wp=0.3u l=0.13u ; minimum, it only drives XB2
XB2 SLPB SLP VDD VSS inv wn=1.2u wp=1.2u l=0.13u ; turns both headers on at wake within 0.5 ns, with 16 Q pull-downs

* HEADERS
XHA VDDA SLP VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; array only charges cell nodes, sized for the wake ramp
XHP VDDP SLP VDD VDD sg13_lv_pmos w=40u l=0.26u ng=10 ; with the decap holds the read droop near 70 mV at tt, long L cuts the off-current to about 26 nA at ff_hot

* PERIPHERY DECOUPLING
* Gate-oxide capacitors of about 1 pF each supply the charge of the 16 Q drivers and the sense
* amplifiers in a read while HP catches up. They collapse with VDDP in sleep, so leak nothing there.
XDCP1 VSS VDDP VSS VSS sg13_lv_nmos w=20u l=4u ng=4 ; 80 um2, 3 pF in all
XDCP2 VSS VDDP VSS VSS sg13_lv_nmos w=20u l=4u ng=4 ; as XDCP1
XDCP3 VSS VDDP VSS VSS sg13_lv_nmos w=20u l=4u ng=4 ; as XDCP1

* RETENTION CLAMP
* Two PMOS diodes, each in its own well so that neither sees body effect.
XD1 NCLAMP NCLAMP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; drop of a few decades below the array's leakage width
XD2 VDDA VDDA NCLAMP NCLAMP sg13_lv_pmos w=0.3u l=0.5u ; as XD1
.ends
