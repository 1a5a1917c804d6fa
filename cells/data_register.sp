* D passes the same delay pair as the decoder inputs, so its setup and hold
* match theirs.
.subckt data_register D CKR DQ DQB VDDP VSS
XD1 D data_n VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; weak, holds D past CKR
XD2 data_n data_late VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XD1, so both edges of D are slow
XREG data_late CKR VDDP DQ DQB VDDP VSS dff
.ends
