* Array header and retention clamp. SLEEP high turns HA off, and the diode stack holds VDDA a few
* subthreshold drops below VDD on the array's own leakage.
.subckt clamp SLP VDD VDDA

* HEADER
XHA VDDA SLP VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; array only charges cell nodes, sized for the wake ramp

* RETENTION CLAMP
* Two PMOS diodes, each in its own well so that neither sees body effect.
XD1 NCLAMP NCLAMP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; drop of a few decades below the array's leakage width
XD2 VDDA VDDA NCLAMP NCLAMP sg13_lv_pmos w=0.3u l=0.5u ; as XD1
.ends
