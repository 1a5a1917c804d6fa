* Sleep header. SLEEP high turns HA and HP off, VDDP collapses, and the diode stack holds VDDA a
* few subthreshold drops below VDD on the array's own leakage.
.subckt sleep_header SLEEP SLP VDD VDDA VDDP VSS

* ALWAYS-ON BUFFER
XB1 SLEEP SLPB VDD VSS inv wn=0.15u wp=0.3u l=0.13u ; minimum, it only drives XB2
XB2 SLPB SLP VDD VSS inv wn=0.6u wp=1.2u l=0.13u ; drives both header gates and 16 Q pull-downs

* HEADERS
XHA VDDA SLP VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; array only charges cell nodes, sized for the wake ramp
XHP VDDP SLP VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2 ; VDDP within 5% in 8 ns at ss_cold, no larger: its off-current is the periphery's sleep term

* RETENTION CLAMP
* Two PMOS diodes, each in its own well so that neither sees body effect.
XD1 NCLAMP NCLAMP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; drop of a few decades below the array's leakage width
XD2 VDDA VDDA NCLAMP NCLAMP sg13_lv_pmos w=0.3u l=0.5u ; as XD1
.ends
