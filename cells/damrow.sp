.subckt damrow CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ SLEEP PRE WL_EN VDD VSS

* SUPPLIES
xheader SLEEP SLP VDD VDDA VDDP VSS sleep_header
* Rail wiring and the array's NWell to substrate, from the planned floor plan
cvdda VDDA VSS 120f
cvddp VDDP VSS 200f

* DECODE AND TIMING
xdecoder CLK CE WE A0 A1 A2 A3 PRE WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN WLG WEQB CKR VDD VDDP VSS decoder
xtiming WLG WEQB SAE VDDP VSS se_delay

* COLUMNS
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D0 CKR Q0 SLP VDDA VDDP VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D1 CKR Q1 SLP VDDA VDDP VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D2 CKR Q2 SLP VDDA VDDP VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D3 CKR Q3 SLP VDDA VDDP VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D4 CKR Q4 SLP VDDA VDDP VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D5 CKR Q5 SLP VDDA VDDP VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D6 CKR Q6 SLP VDDA VDDP VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D7 CKR Q7 SLP VDDA VDDP VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D8 CKR Q8 SLP VDDA VDDP VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D9 CKR Q9 SLP VDDA VDDP VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D10 CKR Q10 SLP VDDA VDDP VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D11 CKR Q11 SLP VDDA VDDP VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D12 CKR Q12 SLP VDDA VDDP VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D13 CKR Q13 SLP VDDA VDDP VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D14 CKR Q14 SLP VDDA VDDP VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE D15 CKR Q15 SLP VDDA VDDP VSS column
.ends
