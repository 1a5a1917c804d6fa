* Current-latched sense amplifier. The bitline pair steers the foot current into the latch, the
* side whose bitline stays high pulls its output low, and the SR latch holds the result after SAE
* falls. A low OUT sets Q.
.subckt sense_amp BL BLB SAE Q SLP VDDP VSS

* INPUT PAIR AND FOOT
XIN1 X1 BL TAIL VSS sg13_lv_nmos w=0.72u l=0.14u ; SA front row 13: offset traded for energy, the bitline splits fast
XIN2 X2 BLB TAIL VSS sg13_lv_nmos w=0.72u l=0.14u ; as XIN1
XFOOT TAIL SAE VSS VSS sg13_lv_nmos w=0.41u l=0.13u ; decision current, SA front row 13

* LATCH
XLN1 OUT OUTB X1 VSS sg13_lv_nmos w=0.53u l=0.14u ; regeneration, SA front row 13
XLN2 OUTB OUT X2 VSS sg13_lv_nmos w=0.53u l=0.14u ; as XLN1
XLP1 OUT OUTB VDDP VDDP sg13_lv_pmos w=0.57u l=0.14u ; restores the high side, SA front row 13
XLP2 OUTB OUT VDDP VDDP sg13_lv_pmos w=0.57u l=0.14u ; as XLP1

* RESET
XRS1 OUT SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ; back to VDDP within the low phase
XRS2 OUTB SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ; as XRS1
XRX1 X1 SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ; clears the inner nodes, so no history
XRX2 X2 SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ; as XRX1

* SR LATCH AND Q DRIVER
* Equal inverters keep the latch state off the SA outputs, so the decision has no history.
XBUF1 OUT SET VDDP VSS inv wn=0.3u wp=0.6u ; one load on OUT whatever Q holds
XBUF2 OUTB RESET VDDP VSS inv wn=0.3u wp=0.6u ; as XBUF1
XSET RESET QLB QL VDDP VSS nor2 wn=0.3u wp=0.6u ; small, it only drives the latch and XQ
XRST SET QL QLB VDDP VSS nor2 wn=0.3u wp=0.6u ; as XSET
XQ QLB Q VDDP VSS inv wn=0.6u wp=1.2u ; drives the Q wire and a kit cell input

* SLEEP PULL-DOWN
XSLP Q SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; holds Q low once VDDP has gone
.ends
