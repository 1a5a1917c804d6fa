* The read gate and WL driver copy launch a dummy wordline with the real
* line's wire and cell gate load, so SAE starts from the WL edge itself. The
* real line also crosses the 16 drawn columns, whose extraction puts 2.4 fF of
* wire on each WL in every column: the dummy carries the same.
* The chain and the SAE gate switch SAE on through NMOS pull-downs, so the delay
* stretches at slow NMOS as the cell current falls.
.subckt se_delay WLG WEQB SAE VDDP VSS

* READ GATE AND DUMMY WORDLINE
XREAD WLG WEQB VDDP read_b VDDP VSS nand3
XNDRV dummy_wl read_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; copy of the WL driver
XPDRV dummy_wl read_b VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ng=2 ; copy of the WL driver
XL1 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; cell access device, as in bitcell
XL2 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL3 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL4 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL5 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL6 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL7 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL8 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL9 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL10 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL11 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL12 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL13 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL14 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL15 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL16 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL17 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL18 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL19 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL20 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL21 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL22 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL23 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL24 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL25 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL26 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL27 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL28 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL29 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL30 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL31 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1
XL32 VSS dummy_wl VSS VSS sg13_lv_nmos w=0.19u l=0.14u ; as XL1

* DELAY CHAIN
XND1 delay_b dummy_wl VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum: the split at SAE still exceeds six offset budgets at sf_cold
XPD1 delay_b dummy_wl VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ; rise not on the SAE path
XND2 delay delay_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; fall not on the SAE path
XPD2 delay delay_b VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ; drives the SAE gate

* SAE GATE AND DRIVER
* WLG and WEQB enter the gate directly, so SAE falls two stages after WLG.
XGATE WLG WEQB delay sae_b VDDP VSS nand3 wn=1.2u wp=0.6u ; drives the SAE driver gates, 5 um
XNSAE SAE sae_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; 21 um of SA gates (16 feet and their reset devices) and a 40 um line
XPSAE SAE sae_b VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=3 ; as XNSAE
.ends
