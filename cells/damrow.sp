.subckt damrow CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ SLEEP PRE WL_EN VDD VSS

* SUPPLIES
xheader SLEEP SLP VDD VDDP VSS header
xclamp SLP VDD VDDA clamp

* DECODE AND TIMING
xdecoder CLK CE WE A0 A1 A2 A3 PRE WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN WLG WEQB CKR VDD VDDP VSS decoder
xtiming WLG WEQB SAE VDDP VSS se_delay

* DATA REGISTERS
* Beside each column, on its clock copy CKR
xdata0 D0 CKR DQ0 DQB0 VDDP VSS data_register
xdata1 D1 CKR DQ1 DQB1 VDDP VSS data_register
xdata2 D2 CKR DQ2 DQB2 VDDP VSS data_register
xdata3 D3 CKR DQ3 DQB3 VDDP VSS data_register
xdata4 D4 CKR DQ4 DQB4 VDDP VSS data_register
xdata5 D5 CKR DQ5 DQB5 VDDP VSS data_register
xdata6 D6 CKR DQ6 DQB6 VDDP VSS data_register
xdata7 D7 CKR DQ7 DQB7 VDDP VSS data_register
xdata8 D8 CKR DQ8 DQB8 VDDP VSS data_register
xdata9 D9 CKR DQ9 DQB9 VDDP VSS data_register
xdata10 D10 CKR DQ10 DQB10 VDDP VSS data_register
xdata11 D11 CKR DQ11 DQB11 VDDP VSS data_register
xdata12 D12 CKR DQ12 DQB12 VDDP VSS data_register
xdata13 D13 CKR DQ13 DQB13 VDDP VSS data_register
xdata14 D14 CKR DQ14 DQB14 VDDP VSS data_register
xdata15 D15 CKR DQ15 DQB15 VDDP VSS data_register

* COLUMNS
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ0 DQB0 Q0 SLP VDDA VDDP VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ1 DQB1 Q1 SLP VDDA VDDP VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ2 DQB2 Q2 SLP VDDA VDDP VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ3 DQB3 Q3 SLP VDDA VDDP VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ4 DQB4 Q4 SLP VDDA VDDP VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ5 DQB5 Q5 SLP VDDA VDDP VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ6 DQB6 Q6 SLP VDDA VDDP VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ7 DQB7 Q7 SLP VDDA VDDP VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ8 DQB8 Q8 SLP VDDA VDDP VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ9 DQB9 Q9 SLP VDDA VDDP VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ10 DQB10 Q10 SLP VDDA VDDP VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ11 DQB11 Q11 SLP VDDA VDDP VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ12 DQB12 Q12 SLP VDDA VDDP VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ13 DQB13 Q13 SLP VDDA VDDP VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ14 DQB14 Q14 SLP VDDA VDDP VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WEN SAE DQ15 DQB15 Q15 SLP VDDA VDDP VSS column
.ends
