* D passes the same delay copy as the decoder inputs, so its setup and hold
* match theirs. It stays a schematic block beside the drawn column.
.subckt data_register D CKR DQ DQB VDDP VSS
XD1 D data_n VDDP VSS inv wn=0.15u wp=0.2u l=0.6u ; long and weak: delays a falling D past CKR, not a rising one (hold -0.003 ns at ss_cold)
XD2 data_n data_late VDDP VSS inv wn=0.3u wp=0.45u ; restores the slow edge of XD1
XREG data_late CKR VDDP DQ DQB VDDP VSS dff
.ends
