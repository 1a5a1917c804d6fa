periphery on transistors: write, read, precharge and sense enable timing

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvddp_sed vddp_sed 0 {vdd}
vvddp_pc vddp_pc 0 {vdd}
vvddp_wd vddp_wd 0 {vdd}
vvdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK, 20 ns period, rising at 5 ns + 20 ns k
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n)
xclkbuf clk clk_src vbench 0 sg13g2_buf_1

* SLEEP CONTROLS, awake from 10 ns
vpre pre_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
xprebuf pre pre_src vbench 0 sg13g2_buf_1
xenbuf wl_en en_src vbench 0 sg13g2_buf_1
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})

* CONTROLLER FLOPS ON THE BENCH CLOCK
* Cycles at 25, 45, 65, 85, 105 and 125 ns: write row 5, read row 5,
* write row 10, read row 10, idle, read row 5.
vce ce_src 0 pwl(0 {vdd} 15n {vdd} 15.1n {vdd} 35n {vdd} 35.1n {vdd} 55n {vdd} 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd})
xfce ce ce_n clk ce_src rst_src vbench 0 sg13g2_dfrbp_1
vwe we_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n 0 95n 0 95.1n 0)
xfwe we we_n clk we_src rst_src vbench 0 sg13g2_dfrbp_1
va0 a0_src 0 pwl(0 {vdd} 15n {vdd} 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n 0 75n 0 75.1n 0 95n 0 95.1n {vdd})
xfa0 a0 a0_n clk a0_src rst_src vbench 0 sg13g2_dfrbp_1
va1 a1_src 0 pwl(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd} 75n {vdd} 75.1n {vdd} 95n {vdd} 95.1n 0)
xfa1 a1 a1_n clk a1_src rst_src vbench 0 sg13g2_dfrbp_1
va2 a2_src 0 pwl(0 {vdd} 15n {vdd} 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n 0 75n 0 75.1n 0 95n 0 95.1n {vdd})
xfa2 a2 a2_n clk a2_src rst_src vbench 0 sg13g2_dfrbp_1
va3 a3_src 0 pwl(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd} 75n {vdd} 75.1n {vdd} 95n {vdd} 95.1n 0)
xfa3 a3 a3_n clk a3_src rst_src vbench 0 sg13g2_dfrbp_1
vd_even d_even_src 0 pwl(0 {vdd} 15n {vdd} 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n 0 75n 0 75.1n 0 95n 0 95.1n 0)
xfd_even d_even d_even_n clk d_even_src rst_src vbench 0 sg13g2_dfrbp_1
vd_odd d_odd_src 0 pwl(0 0 15n 0 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n {vdd} 75n {vdd} 75.1n {vdd} 95n {vdd} 95.1n {vdd})
xfd_odd d_odd d_odd_n clk d_odd_src rst_src vbench 0 sg13g2_dfrbp_1

* MACRO PERIPHERY
xdec clk ce we a0 a1 a2 a3 pre wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen wlg weqb ckr vdd vddp 0 decoder
xsed wlg weqb sae vddp_sed 0 se_delay
xpc0 bl0 blb0 pre_b vddp_pc precharge
xwd0 bl0 blb0 d_even ckr wen vddp_wd 0 write_driver
xpc1 bl1 blb1 pre_b vddp_pc precharge
xwd1 bl1 blb1 d_odd ckr wen vddp_wd 0 write_driver
xpc2 bl2 blb2 pre_b vddp_pc precharge
xwd2 bl2 blb2 d_even ckr wen vddp_wd 0 write_driver
xpc3 bl3 blb3 pre_b vddp_pc precharge
xwd3 bl3 blb3 d_odd ckr wen vddp_wd 0 write_driver
xpc4 bl4 blb4 pre_b vddp_pc precharge
xwd4 bl4 blb4 d_even ckr wen vddp_wd 0 write_driver
xpc5 bl5 blb5 pre_b vddp_pc precharge
xwd5 bl5 blb5 d_odd ckr wen vddp_wd 0 write_driver
xpc6 bl6 blb6 pre_b vddp_pc precharge
xwd6 bl6 blb6 d_even ckr wen vddp_wd 0 write_driver
xpc7 bl7 blb7 pre_b vddp_pc precharge
xwd7 bl7 blb7 d_odd ckr wen vddp_wd 0 write_driver
xpc8 bl8 blb8 pre_b vddp_pc precharge
xwd8 bl8 blb8 d_even ckr wen vddp_wd 0 write_driver
xpc9 bl9 blb9 pre_b vddp_pc precharge
xwd9 bl9 blb9 d_odd ckr wen vddp_wd 0 write_driver
xpc10 bl10 blb10 pre_b vddp_pc precharge
xwd10 bl10 blb10 d_even ckr wen vddp_wd 0 write_driver
xpc11 bl11 blb11 pre_b vddp_pc precharge
xwd11 bl11 blb11 d_odd ckr wen vddp_wd 0 write_driver
xpc12 bl12 blb12 pre_b vddp_pc precharge
xwd12 bl12 blb12 d_even ckr wen vddp_wd 0 write_driver
xpc13 bl13 blb13 pre_b vddp_pc precharge
xwd13 bl13 blb13 d_odd ckr wen vddp_wd 0 write_driver
xpc14 bl14 blb14 pre_b vddp_pc precharge
xwd14 bl14 blb14 d_even ckr wen vddp_wd 0 write_driver
xpc15 bl15 blb15 pre_b vddp_pc precharge
xwd15 bl15 blb15 d_odd ckr wen vddp_wd 0 write_driver

* BITLINES, 20 fF each
cbl0 bl0 0 20f
cblb0 blb0 0 20f
cbl1 bl1 0 20f
cblb1 blb1 0 20f
cbl2 bl2 0 20f
cblb2 blb2 0 20f
cbl3 bl3 0 20f
cblb3 blb3 0 20f
cbl4 bl4 0 20f
cblb4 blb4 0 20f
cbl5 bl5 0 20f
cblb5 blb5 0 20f
cbl6 bl6 0 20f
cblb6 blb6 0 20f
cbl7 bl7 0 20f
cblb7 blb7 0 20f
cbl8 bl8 0 20f
cblb8 blb8 0 20f
cbl9 bl9 0 20f
cblb9 blb9 0 20f
cbl10 bl10 0 20f
cblb10 blb10 0 20f
cbl11 bl11 0 20f
cblb11 blb11 0 20f
cbl12 bl12 0 20f
cblb12 blb12 0 20f
cbl13 bl13 0 20f
cblb13 blb13 0 20f
cbl14 bl14 0 20f
cblb14 blb14 0 20f
cbl15 bl15 0 20f
cblb15 blb15 0 20f

* ROWS 5 AND 10 IN CELLS
xc5_0 bl0 blb0 wl5 vdda 0 bitcell
xc5_1 bl1 blb1 wl5 vdda 0 bitcell
xc5_2 bl2 blb2 wl5 vdda 0 bitcell
xc5_3 bl3 blb3 wl5 vdda 0 bitcell
xc5_4 bl4 blb4 wl5 vdda 0 bitcell
xc5_5 bl5 blb5 wl5 vdda 0 bitcell
xc5_6 bl6 blb6 wl5 vdda 0 bitcell
xc5_7 bl7 blb7 wl5 vdda 0 bitcell
xc5_8 bl8 blb8 wl5 vdda 0 bitcell
xc5_9 bl9 blb9 wl5 vdda 0 bitcell
xc5_10 bl10 blb10 wl5 vdda 0 bitcell
xc5_11 bl11 blb11 wl5 vdda 0 bitcell
xc5_12 bl12 blb12 wl5 vdda 0 bitcell
xc5_13 bl13 blb13 wl5 vdda 0 bitcell
xc5_14 bl14 blb14 wl5 vdda 0 bitcell
xc5_15 bl15 blb15 wl5 vdda 0 bitcell
xc10_0 bl0 blb0 wl10 vdda 0 bitcell
xc10_1 bl1 blb1 wl10 vdda 0 bitcell
xc10_2 bl2 blb2 wl10 vdda 0 bitcell
xc10_3 bl3 blb3 wl10 vdda 0 bitcell
xc10_4 bl4 blb4 wl10 vdda 0 bitcell
xc10_5 bl5 blb5 wl10 vdda 0 bitcell
xc10_6 bl6 blb6 wl10 vdda 0 bitcell
xc10_7 bl7 blb7 wl10 vdda 0 bitcell
xc10_8 bl8 blb8 wl10 vdda 0 bitcell
xc10_9 bl9 blb9 wl10 vdda 0 bitcell
xc10_10 bl10 blb10 wl10 vdda 0 bitcell
xc10_11 bl11 blb11 wl10 vdda 0 bitcell
xc10_12 bl12 blb12 wl10 vdda 0 bitcell
xc10_13 bl13 blb13 wl10 vdda 0 bitcell
xc10_14 bl14 blb14 wl10 vdda 0 bitcell
xc10_15 bl15 blb15 wl10 vdda 0 bitcell

* OTHER ROWS: gate load of 32 access devices and their overlap
cwl0 wl0 0 12f
cwl1 wl1 0 12f
cwl2 wl2 0 12f
cwl3 wl3 0 12f
cwl4 wl4 0 12f
cwl6 wl6 0 12f
cwl7 wl7 0 12f
cwl8 wl8 0 12f
cwl9 wl9 0 12f
cwl11 wl11 0 12f
cwl12 wl12 0 12f
cwl13 wl13 0 12f
cwl14 wl14 0 12f
cwl15 wl15 0 12f

* SENSE AMPLIFIER FOOT GATES
xfoot0 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot1 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot2 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot3 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot4 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot5 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot6 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot7 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot8 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot9 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot10 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot11 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot12 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot13 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot14 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u
xfoot15 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u

* START STATES, opposite to the first write
.ic v(xc5_0.q)=0 v(xc5_0.qb)={vdd}
.ic v(xc5_1.q)={vdd} v(xc5_1.qb)=0
.ic v(xc5_2.q)=0 v(xc5_2.qb)={vdd}
.ic v(xc5_3.q)={vdd} v(xc5_3.qb)=0
.ic v(xc5_4.q)=0 v(xc5_4.qb)={vdd}
.ic v(xc5_5.q)={vdd} v(xc5_5.qb)=0
.ic v(xc5_6.q)=0 v(xc5_6.qb)={vdd}
.ic v(xc5_7.q)={vdd} v(xc5_7.qb)=0
.ic v(xc5_8.q)=0 v(xc5_8.qb)={vdd}
.ic v(xc5_9.q)={vdd} v(xc5_9.qb)=0
.ic v(xc5_10.q)=0 v(xc5_10.qb)={vdd}
.ic v(xc5_11.q)={vdd} v(xc5_11.qb)=0
.ic v(xc5_12.q)=0 v(xc5_12.qb)={vdd}
.ic v(xc5_13.q)={vdd} v(xc5_13.qb)=0
.ic v(xc5_14.q)=0 v(xc5_14.qb)={vdd}
.ic v(xc5_15.q)={vdd} v(xc5_15.qb)=0
.ic v(xc10_0.q)={vdd} v(xc10_0.qb)=0
.ic v(xc10_1.q)=0 v(xc10_1.qb)={vdd}
.ic v(xc10_2.q)={vdd} v(xc10_2.qb)=0
.ic v(xc10_3.q)=0 v(xc10_3.qb)={vdd}
.ic v(xc10_4.q)={vdd} v(xc10_4.qb)=0
.ic v(xc10_5.q)=0 v(xc10_5.qb)={vdd}
.ic v(xc10_6.q)={vdd} v(xc10_6.qb)=0
.ic v(xc10_7.q)=0 v(xc10_7.qb)={vdd}
.ic v(xc10_8.q)={vdd} v(xc10_8.qb)=0
.ic v(xc10_9.q)=0 v(xc10_9.qb)={vdd}
.ic v(xc10_10.q)={vdd} v(xc10_10.qb)=0
.ic v(xc10_11.q)=0 v(xc10_11.qb)={vdd}
.ic v(xc10_12.q)={vdd} v(xc10_12.qb)=0
.ic v(xc10_13.q)=0 v(xc10_13.qb)={vdd}
.ic v(xc10_14.q)={vdd} v(xc10_14.qb)=0
.ic v(xc10_15.q)=0 v(xc10_15.qb)={vdd}

.option method=gear reltol=1e-4 noinit
.tran 5p 140n 0 20p


.control
run
set failed = 0
meas tran vsup find v(vddp) at=1n > /dev/null
let h = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup
let bl_low = 0.1

* EVENTS, each preset so that a missed one shows
set events = ( clk_r1 clk_f1 clk_r2 clk_f2 clk_r4 clk_r6 wl5_r1 wl5_r2 wl5_f2 wl5_lo_r1 wl5_lo_r2 wl5_lo_f1 wl5_lo_f2 wen_r1 wen_lo_f1 preb_hi_r1 preb_hi_r2 preb_hi_f1 preb_hi_f2 sae_r2 sae_r4 sae_r6 sae_lo_f2 blb0_w1 bl0_w3 wl10_r3 ck_a0 a0_hold ckr_d d_hold preb_f1 preb_f2 blb0_back1 blb0_back2 eq1 eq2 )
foreach e $events
  let $e = -1
end
meas tran clk_r1 when v(clk)=h rise=1 td=20n > /dev/null
meas tran clk_f1 when v(clk)=h fall=1 td=30n > /dev/null
meas tran clk_r2 when v(clk)=h rise=1 td=40n > /dev/null
meas tran clk_f2 when v(clk)=h fall=1 td=50n > /dev/null
meas tran clk_r4 when v(clk)=h rise=1 td=80n > /dev/null
meas tran clk_r6 when v(clk)=h rise=1 td=120n > /dev/null
meas tran wl5_r1 when v(wl5)=h rise=1 td=20n > /dev/null
meas tran wl5_r2 when v(wl5)=h rise=1 td=40n > /dev/null
meas tran wl5_f2 when v(wl5)=h fall=1 td=50n > /dev/null
meas tran wl5_lo_r1 when v(wl5)=lo rise=1 td=20n > /dev/null
meas tran wl5_lo_r2 when v(wl5)=lo rise=1 td=40n > /dev/null
meas tran wl5_lo_f1 when v(wl5)=lo fall=1 td=30n > /dev/null
meas tran wl5_lo_f2 when v(wl5)=lo fall=1 td=50n > /dev/null
meas tran wl10_r3 when v(wl10)=h rise=1 td=60n > /dev/null
meas tran wen_r1 when v(wen)=h rise=1 td=20n > /dev/null
meas tran wen_lo_f1 when v(wen)=lo fall=1 td=30n > /dev/null
meas tran preb_hi_r1 when v(pre_b)=hi rise=1 td=20n > /dev/null
meas tran preb_hi_r2 when v(pre_b)=hi rise=1 td=40n > /dev/null
meas tran preb_hi_f1 when v(pre_b)=hi fall=1 td=30n > /dev/null
meas tran preb_hi_f2 when v(pre_b)=hi fall=1 td=50n > /dev/null
meas tran sae_r2 when v(sae)=h rise=1 td=40n > /dev/null
meas tran sae_r4 when v(sae)=h rise=1 td=80n > /dev/null
meas tran sae_r6 when v(sae)=h rise=1 td=120n > /dev/null
meas tran sae_lo_f2 when v(sae)=lo fall=1 td=50n > /dev/null
meas tran blb0_w1 when v(blb0)=bl_low fall=1 td=20n > /dev/null
meas tran bl0_w3 when v(bl0)=bl_low fall=1 td=60n > /dev/null
meas tran ck_a0 when v(xdec.clock)=h rise=1 td=40n > /dev/null
meas tran a0_hold when v(xdec.a0_late)=h fall=1 td=40n > /dev/null
meas tran ckr_d when v(ckr)=h rise=1 td=40n > /dev/null
meas tran d_hold when v(xwd0.data_late)=h fall=1 td=40n > /dev/null
meas tran preb_f1 when v(pre_b)=h fall=1 td=30n > /dev/null
meas tran preb_f2 when v(pre_b)=h fall=1 td=50n > /dev/null
let top = vsup - 0.01
meas tran blb0_back1 when v(blb0)=top rise=1 td=30n > /dev/null
meas tran blb0_back2 when v(blb0)=top rise=1 td=50n > /dev/null
let split0 = v(bl0) - v(blb0)
meas tran eq1 when split0=0.005 fall=1 td=30n > /dev/null
meas tran eq2 when split0=0.005 fall=1 td=50n > /dev/null
foreach e $events
  if $e < 0
    echo "event $e not found"
    let f = $failed + 1
    set failed = "$&f"
  end
end

* TIMING
let clk_wl_rise_ns = 1e9*(wl5_r2 - clk_r2)
let clk_wl_fall_ns = 1e9*(wl5_f2 - clk_f2)
let clk_wl10_rise_ns = 1e9*(wl10_r3 - clk_r1 - 40n)
let wl_sae_ns = 1e9*(sae_r2 - wl5_r2)
let preb_lead_ns = 1e9*min(wl5_lo_r1 - preb_hi_r1, wl5_lo_r2 - preb_hi_r2)
let preb_lag_write_ns = 1e9*(preb_hi_f1 - max(wl5_lo_f1, wen_lo_f1))
let preb_lag_read_ns = 1e9*(preb_hi_f2 - max(wl5_lo_f2, sae_lo_f2))
let write_bl_ns = 1e9*(blb0_w1 - wen_r1)
let write_bl3_ns = 1e9*(bl0_w3 - wen_r1 - 40n)
let precharge_ns = 1e9*max(blb0_back1 - preb_f1, blb0_back2 - preb_f2)
let equalize_ns = 1e9*max(eq1 - preb_f1, eq2 - preb_f2)
let a0_hold_sep_ns = 1e9*(a0_hold - ck_a0)
let d_hold_sep_ns = 1e9*(d_hold - ckr_d)

* READ SPLIT AT SAE, columns 0 and 1, expected signs from the writes
meas tran s2a find v(bl0) at=sae_r2 > /dev/null
meas tran s2b find v(blb0) at=sae_r2 > /dev/null
meas tran s2c find v(bl1) at=sae_r2 > /dev/null
meas tran s2d find v(blb1) at=sae_r2 > /dev/null
meas tran s4a find v(bl0) at=sae_r4 > /dev/null
meas tran s4b find v(blb0) at=sae_r4 > /dev/null
meas tran s4c find v(bl1) at=sae_r4 > /dev/null
meas tran s4d find v(blb1) at=sae_r4 > /dev/null
meas tran s6a find v(bl0) at=sae_r6 > /dev/null
meas tran s6b find v(blb0) at=sae_r6 > /dev/null
meas tran s6c find v(bl1) at=sae_r6 > /dev/null
meas tran s6d find v(blb1) at=sae_r6 > /dev/null
let read_split_mv = 1000*(s2a - s2b)
let read_errors = 0
if s2a - s2b < 0.05
  let read_errors = read_errors + 1
end
if s2d - s2c < 0.05
  let read_errors = read_errors + 1
end
if s4b - s4a < 0.05
  let read_errors = read_errors + 1
end
if s4c - s4d < 0.05
  let read_errors = read_errors + 1
end
if s6a - s6b < 0.05
  let read_errors = read_errors + 1
end
if s6d - s6c < 0.05
  let read_errors = read_errors + 1
end

* CELLS AFTER EACH WRITE
let write_errors = 0
meas tran qv find v(xc5_0.q) at=44n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_1.q) at=44n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_2.q) at=44n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_3.q) at=44n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_4.q) at=44n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_5.q) at=44n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_6.q) at=44n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_7.q) at=44n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_8.q) at=44n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_9.q) at=44n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_10.q) at=44n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_11.q) at=44n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_12.q) at=44n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_13.q) at=44n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_14.q) at=44n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc5_15.q) at=44n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_0.q) at=84n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_1.q) at=84n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_2.q) at=84n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_3.q) at=84n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_4.q) at=84n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_5.q) at=84n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_6.q) at=84n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_7.q) at=84n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_8.q) at=84n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_9.q) at=84n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_10.q) at=84n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_11.q) at=84n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_12.q) at=84n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_13.q) at=84n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_14.q) at=84n > /dev/null
if qv > 0.1*vsup
  let write_errors = write_errors + 1
end
meas tran qv find v(xc10_15.q) at=84n > /dev/null
if qv < 0.9*vsup
  let write_errors = write_errors + 1
end

* UNSELECTED WORDLINES DURING THE FOUR ACCESSES
let wl_other = 0
foreach w wl0 wl1 wl2 wl3 wl4 wl6 wl7 wl8 wl9 wl11 wl12 wl13 wl14 wl15
  meas tran wmax max v($w) from=20n to=100n > /dev/null
  let wl_other = max(wl_other, wmax)
end
meas tran w10a max v(wl10) from=20n to=60n > /dev/null
meas tran w5b max v(wl5) from=60n to=100n > /dev/null
let unselected_wl_mv = 1000*max(wl_other, max(w10a, w5b))

* SUPPLY, four cycles of write, read, write, read
meas tran ip avg i(vvddp) from=25n to=105n > /dev/null
meas tran ips avg i(vvddp_sed) from=25n to=105n > /dev/null
meas tran ipp avg i(vvddp_pc) from=25n to=105n > /dev/null
meas tran ipw avg i(vvddp_wd) from=25n to=105n > /dev/null
meas tran im avg i(vvdd) from=25n to=105n > /dev/null
let decoder_current_ua = -1e6*ip
let se_delay_current_ua = -1e6*ips
let precharge_current_ua = -1e6*ipp
let write_driver_current_ua = -1e6*ipw
let vddp_current_ua = -1e6*(ip + ips + ipp + ipw)
let vdd_current_ua = -1e6*im

foreach n clk_wl_rise_ns clk_wl_fall_ns clk_wl10_rise_ns wl_sae_ns read_split_mv preb_lead_ns preb_lag_write_ns preb_lag_read_ns write_bl_ns write_bl3_ns precharge_ns equalize_ns a0_hold_sep_ns d_hold_sep_ns vddp_current_ua decoder_current_ua se_delay_current_ua precharge_current_ua write_driver_current_ua vdd_current_ua unselected_wl_mv read_errors write_errors
  let v = $n
  echo "$n = $&v"
end
echo "failed_measures = $failed"
.endc
.end
