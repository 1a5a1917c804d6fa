* The WL clock is the internal clock delayed through a register replica and a
* predecode copy, so a WL can only rise once its predecode lines have settled.
* The replica register is cleared by a short RB pulse after each falling
* clock edge, so it makes a true clock-to-Q edge at every rising one. RB is
* released well before the rise because the master keeper would otherwise
* race the release and keep the clear.
.subckt decoder CLK CE WE A0 A1 A2 A3 PRE WL_EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PRE_B WEN WLG WEQB CKR VDD VDDP VSS

* CLOCK BUFFER
XNCK1 clock_b CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ; fan-out of 4 into both second stages
XPCK1 clock_b CLK VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=2 ; as XNCK1
XNCK2 clock clock_b VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 ; seven register clocks and the PRE_B gate
XPCK2 clock clock_b VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u ng=2 ; as XNCK2
XNCK3 CKR clock_b VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 ; 16 register clocks and a 40 um line
XPCK3 CKR clock_b VDDP VDDP sg13_lv_pmos w=3.6u l=0.13u ng=3 ; as XNCK3

* WAKE GATING
XEN1 WL_EN enable_b VDDP VSS inv wn=0.15u wp=0.2u ; minimum, it drives XEN2 only
XEN2 enable_b enable VDDP VSS inv wn=0.3u wp=0.45u ; gate input of XGNAND and the CE and WE register clears
XCLAMPDRV WL_EN clamp VDD VSS inv wn=0.3u wp=0.45u ; on VDD so the clamps hold in sleep, 16 small gates

* INPUT REGISTERS
* Each input passes two weak inverters of the same size, so that an edge of
* either direction takes one slow PMOS pull-up and one slow NMOS pull-down and
* reaches its flop after the register clock. Their length places the setup and
* hold window at the pins (Pin setup and hold): CE's window sits later than the
* others', because a late CE changes whether an access happens at all, so its
* pair is shorter.
XCED1 CE ce_n VDDP VSS inv wn=0.15u wp=0.2u l=0.35u ; weak, holds the input past the register clock
XCED2 ce_n ce_late VDDP VSS inv wn=0.15u wp=0.2u l=0.35u ; as XCED1, so both input edges are slow
XCEREG ce_late clock enable ce_q ce_qb VDDP VSS dff
XWED1 WE we_n VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED1
XWED2 we_n we_late VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED2
XWEREG we_late clock enable we_q WEQB VDDP VSS dff
XA0D1 A0 a0_n VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED1
XA0D2 a0_n a0_late VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED2
XA0REG a0_late clock VDDP a0_q a0_qb VDDP VSS dff
XA1D1 A1 a1_n VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED1
XA1D2 a1_n a1_late VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED2
XA1REG a1_late clock VDDP a1_q a1_qb VDDP VSS dff
XA2D1 A2 a2_n VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED1
XA2D2 a2_n a2_late VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED2
XA2REG a2_late clock VDDP a2_q a2_qb VDDP VSS dff
XA3D1 A3 a3_n VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED1
XA3D2 a3_n a3_late VDDP VSS inv wn=0.15u wp=0.2u l=0.4u ; as XCED2
XA3REG a3_late clock VDDP a3_q a3_qb VDDP VSS dff

* WL CLOCK
* Clear pulse of about three long stages after each falling edge
XRC1 clock clear_1 VDDP VSS inv wn=0.15u wp=0.2u ; minimum, it starts the clear pulse
XRC2 clear_1 clear_2 VDDP VSS inv wn=0.15u wp=0.2u l=0.6u ; long stage sets the clear pulse width
XRC3 clear_2 clear_3 VDDP VSS inv wn=0.15u wp=0.2u l=0.6u ; as XRC2
XRC4 clear_3 clear_4 VDDP VSS inv wn=0.15u wp=0.2u l=0.6u ; as XRC2
XRCN clear_1 clear_4 replica_clear VDDP VSS nand2 wn=0.3u wp=0.3u ; drives one register clear
XREP VDDP clock replica_clear replica_q replica_qb VDDP VSS dff
* Predecode copy. Its clock input lets the WL clock fall with the clock.
XRNAND clock replica_q replica_b VDDP VSS nand2
XRINV replica_b wl_clock VDDP VSS inv wn=0.4u wp=0.6u ; drives the WL clock line and XGNAND
XGNAND wl_clock ce_q enable wlg_b VDDP VSS nand3 wn=1.2u wp=0.8u ; fast fall starts every WL, sized to XNGATE
XNGATE WLG wlg_b VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 ; 18 gate inputs and a 40 um line
XPGATE WLG wlg_b VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u ng=2 ; as XNGATE

* WRITE ENABLE
XWNAND WLG we_q wen_b VDDP VSS nand2 wn=0.6u wp=0.6u ; drives XNWEN and XPWEN
XNWEN WEN wen_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 ; 32 write-driver gates and a 40 um line
XPWEN WEN wen_b VDDP VDDP sg13_lv_pmos w=1.8u l=0.13u ng=2 ; as XNWEN

* PREDECODERS
XPA0N a1_qb a0_qb pa0_b VDDP VSS nand2
XPA0I pa0_b pa0 VDDP VSS inv wn=0.4u wp=0.6u ; four NAND3 inputs and a 40 um line
XPA1N a1_qb a0_q pa1_b VDDP VSS nand2
XPA1I pa1_b pa1 VDDP VSS inv wn=0.4u wp=0.6u ; as XPA0I
XPA2N a1_q a0_qb pa2_b VDDP VSS nand2
XPA2I pa2_b pa2 VDDP VSS inv wn=0.4u wp=0.6u ; as XPA0I
XPA3N a1_q a0_q pa3_b VDDP VSS nand2
XPA3I pa3_b pa3 VDDP VSS inv wn=0.4u wp=0.6u ; as XPA0I
XPB0N a3_qb a2_qb pb0_b VDDP VSS nand2
XPB0I pb0_b pb0 VDDP VSS inv wn=0.4u wp=0.6u ; as XPA0I
XPB1N a3_qb a2_q pb1_b VDDP VSS nand2
XPB1I pb1_b pb1 VDDP VSS inv wn=0.4u wp=0.6u ; as XPA0I
XPB2N a3_q a2_qb pb2_b VDDP VSS nand2
XPB2I pb2_b pb2 VDDP VSS inv wn=0.4u wp=0.6u ; as XPA0I
XPB3N a3_q a2_q pb3_b VDDP VSS nand2
XPB3I pb3_b pb3 VDDP VSS inv wn=0.4u wp=0.6u ; as XPA0I

* WORDLINE DRIVERS
XR0 WLG pb0 pa0 WL0 VDDP VSS wl_row
XR1 WLG pb0 pa1 WL1 VDDP VSS wl_row
XR2 WLG pb0 pa2 WL2 VDDP VSS wl_row
XR3 WLG pb0 pa3 WL3 VDDP VSS wl_row
XR4 WLG pb1 pa0 WL4 VDDP VSS wl_row
XR5 WLG pb1 pa1 WL5 VDDP VSS wl_row
XR6 WLG pb1 pa2 WL6 VDDP VSS wl_row
XR7 WLG pb1 pa3 WL7 VDDP VSS wl_row
XR8 WLG pb2 pa0 WL8 VDDP VSS wl_row
XR9 WLG pb2 pa1 WL9 VDDP VSS wl_row
XR10 WLG pb2 pa2 WL10 VDDP VSS wl_row
XR11 WLG pb2 pa3 WL11 VDDP VSS wl_row
XR12 WLG pb3 pa0 WL12 VDDP VSS wl_row
XR13 WLG pb3 pa1 WL13 VDDP VSS wl_row
XR14 WLG pb3 pa2 WL14 VDDP VSS wl_row
XR15 WLG pb3 pa3 WL15 VDDP VSS wl_row

* WORDLINE CLAMPS
XCL0 WL0 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; holds a WL against leakage only
XCL1 WL1 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL2 WL2 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL3 WL3 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL4 WL4 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL5 WL5 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL6 WL6 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL7 WL7 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL8 WL8 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL9 WL9 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL10 WL10 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL11 WL11 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL12 WL12 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL13 WL13 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL14 WL14 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0
XCL15 WL15 clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; as XCL0

* PRECHARGE CONTROL
* A quarter-scale copy of a WL driver with a quarter of its load, and two
* more stages, hold PRE_B high until the wordlines, WEN and SAE have fallen.
XDNAND WLG VDDP VDDP dummy_b VDDP VSS nand3
XNDWL dummy_wl dummy_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; quarter of the WL driver
XPDWL dummy_wl dummy_b VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ; quarter of the WL driver
XDL1 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; cell access device, as in bitcell
XDL2 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XDL1
XDL3 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XDL1
XDL4 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XDL1
XDL5 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XDL1
XDL6 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XDL1
XDL7 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XDL1
XDL8 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XDL1
XDD1 dummy_wl dummy_wl_b VDDP VSS inv wn=0.15u wp=0.2u ; minimum, timing only
XDD2 dummy_wl_b dummy_late VDDP VSS inv wn=0.15u wp=0.2u ; as XDD1
XHOLD clock dummy_late hold_b VDDP VSS nor2 wn=0.3u wp=0.9u ; wide PMOS for the series pair of the NOR
XPRE PRE hold_b pre_b_early VDDP VSS nor2 wn=0.3u wp=0.9u ; as XHOLD
XPRI pre_b_early pre_b_inverse VDDP VSS inv wn=0.3u wp=0.45u ; drives XNPRE and XPPRE
XNPRE PRE_B pre_b_inverse VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 ; 48 precharge gates and a 40 um line
XPPRE PRE_B pre_b_inverse VDDP VDDP sg13_lv_pmos w=1.8u l=0.13u ng=2 ; as XNPRE
.ends

* One wordline: row gate and driver. Every column connects at WL.
.subckt wl_row G PB PA WL VDDP VSS
XNAND G PB PA row_b VDDP VSS nand3
XNDRV WL row_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; falling WL, not timed against access
XPDRV WL row_b VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 32 access gates and the 40 um line
.ends
