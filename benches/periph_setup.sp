input pin setup and hold of the address and data registers
.param ta=3n tdd=3n v0=0 v1=0 v2=1

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK WITH A PRESET EDGE AT 1.5 ns AND THE EDGE UNDER TEST AT 4 ns
vclk clk_src 0 pulse(0 {vdd} 1.45n 100p 100p 1.15n 2.5n)
xclkbuf clk clk_src vbench 0 sg13g2_buf_1
vpre pre_src 0 {vdd}
xprebuf pre pre_src vbench 0 sg13g2_buf_1
ven en_src 0 {vdd}
xenbuf wl_en en_src vbench 0 sg13g2_buf_1

* DATA EDGES THROUGH KIT BUFFERS
va0 a0_src 0 pwl(0 {v0*vdd} 2.5n {v0*vdd} 2.6n {v1*vdd} {ta} {v1*vdd} {ta+100p} {v2*vdd})
vd d_src 0 pwl(0 {v0*vdd} 2.5n {v0*vdd} 2.6n {v1*vdd} {tdd} {v1*vdd} {tdd+100p} {v2*vdd})
xa0buf a0 a0_src vbench 0 sg13g2_buf_1
xdbuf d0 d_src vbench 0 sg13g2_buf_1

* DECODER WITH ITS CLOCK LOADS, NO ACCESS, PRECHARGE LEFT OUT
xdec clk 0 0 a0 0 0 0 pre wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen wlg weqb ckr vdd vddp 0 decoder
xwd0 bl0 blb0 d0 ckr wen vddp 0 write_driver
cbl0 bl0 0 20f
cblb0 blb0 0 20f
xwd1 bl1 blb1 0 ckr wen vddp 0 write_driver
cbl1 bl1 0 20f
cblb1 blb1 0 20f
xwd2 bl2 blb2 0 ckr wen vddp 0 write_driver
cbl2 bl2 0 20f
cblb2 blb2 0 20f
xwd3 bl3 blb3 0 ckr wen vddp 0 write_driver
cbl3 bl3 0 20f
cblb3 blb3 0 20f
xwd4 bl4 blb4 0 ckr wen vddp 0 write_driver
cbl4 bl4 0 20f
cblb4 blb4 0 20f
xwd5 bl5 blb5 0 ckr wen vddp 0 write_driver
cbl5 bl5 0 20f
cblb5 blb5 0 20f
xwd6 bl6 blb6 0 ckr wen vddp 0 write_driver
cbl6 bl6 0 20f
cblb6 blb6 0 20f
xwd7 bl7 blb7 0 ckr wen vddp 0 write_driver
cbl7 bl7 0 20f
cblb7 blb7 0 20f
xwd8 bl8 blb8 0 ckr wen vddp 0 write_driver
cbl8 bl8 0 20f
cblb8 blb8 0 20f
xwd9 bl9 blb9 0 ckr wen vddp 0 write_driver
cbl9 bl9 0 20f
cblb9 blb9 0 20f
xwd10 bl10 blb10 0 ckr wen vddp 0 write_driver
cbl10 bl10 0 20f
cblb10 blb10 0 20f
xwd11 bl11 blb11 0 ckr wen vddp 0 write_driver
cbl11 bl11 0 20f
cblb11 blb11 0 20f
xwd12 bl12 blb12 0 ckr wen vddp 0 write_driver
cbl12 bl12 0 20f
cblb12 blb12 0 20f
xwd13 bl13 blb13 0 ckr wen vddp 0 write_driver
cbl13 bl13 0 20f
cblb13 blb13 0 20f
xwd14 bl14 blb14 0 ckr wen vddp 0 write_driver
cbl14 bl14 0 20f
cblb14 blb14 0 20f
xwd15 bl15 blb15 0 ckr wen vddp 0 write_driver
cbl15 bl15 0 20f
cblb15 blb15 0 20f
cwl0 wl0 0 12f
cwl1 wl1 0 12f
cwl2 wl2 0 12f
cwl3 wl3 0 12f
cwl4 wl4 0 12f
cwl5 wl5 0 12f
cwl6 wl6 0 12f
cwl7 wl7 0 12f
cwl8 wl8 0 12f
cwl9 wl9 0 12f
cwl10 wl10 0 12f
cwl11 wl11 0 12f
cwl12 wl12 0 12f
cwl13 wl13 0 12f
cwl14 wl14 0 12f
cwl15 wl15 0 12f

.option method=gear reltol=1e-4 noinit
.tran 5p 5.5n 0 10p

.control
* Both registers are searched in the same runs. State that outlives a run
* is kept in shell variables, because vectors belong to the run's plot.
set failed = 0
set tsrc = 4.0e-9
set lv0 = ( 0 1 0 1 )
set lv1 = ( 0 1 1 0 )
set lv2 = ( 1 0 0 1 )
set names = ( setup_rise setup_fall hold_rise hold_fall )
set worst_setup_a0 = -1
set worst_hold_a0 = -1
set worst_setup_d = -1
set worst_hold_d = -1
foreach kk 1 2 3 4
  alterparam v0 = $lv0[$kk]
  alterparam v1 = $lv1[$kk]
  alterparam v2 = $lv2[$kk]
  if $kk < 3
    set want = $lv2[$kk]
  else
    set want = $lv1[$kk]
  end

  * reference with the data edge far from the clock
  if $kk < 3
    let tdat = $tsrc - 1.2e-9
  else
    let tdat = $tsrc + 1.0e-9
  end
  alterparam ta = $&tdat
  alterparam tdd = $&tdat
  reset
  run
  meas tran vsup find v(vddp) at=1n > /dev/null
  let half = vsup/2
  set vsup = "$&vsup"
  set half = "$&half"
  let tck = -1
  meas tran tck when v(clk)=$half rise=2 > /dev/null
  if tck < 0
    let f = $failed + 1
    set failed = "$&f"
    echo "no clock edge in case $kk"
  end
  set tck = "$&tck"
  let tq = -1
  meas tran tq when v(xdec.a0_q)=$half cross=1 td=3.9n > /dev/null
  if tq < 0
    let f = $failed + 1
    set failed = "$&f"
    echo "reference run found no edge of a0 in case $kk"
  end
  let rf = tq - $tck
  set ref_a0 = "$&rf"
  let tq = -1
  meas tran tq when v(xwd0.data_q)=$half cross=1 td=3.9n > /dev/null
  if tq < 0
    let f = $failed + 1
    set failed = "$&f"
    echo "reference run found no edge of d in case $kk"
  end
  let rf = tq - $tck
  set ref_d = "$&rf"

  * bisection on the separation x, larger x passes
  if $kk < 3
    set lo_a0 = -0.3e-9
  else
    set lo_a0 = -0.5e-9
  end
  set hi_a0 = 0.7e-9
  set sep_a0 = 1
  if $kk < 3
    set lo_d = -0.3e-9
  else
    set lo_d = -0.5e-9
  end
  set hi_d = 0.7e-9
  set sep_d = 1
  repeat 8
    let x = ($lo_a0 + $hi_a0)/2
    set x_a0 = "$&x"
    if $kk < 3
      let t = $tsrc - x - 50p
    else
      let t = $tsrc + x - 50p
    end
    alterparam ta = $&t
    let x = ($lo_d + $hi_d)/2
    set x_d = "$&x"
    if $kk < 3
      let t = $tsrc - x - 50p
    else
      let t = $tsrc + x - 50p
    end
    alterparam tdd = $&t
    reset
    run
    let tq = -1
    let tp = -1
    meas tran tq when v(xdec.a0_q)=$half cross=1 td=3.9n > /dev/null
    meas tran tp when v(a0)=$half cross=last > /dev/null
    let qv = v(xdec.a0_q)
    let qend = qv[length(qv) - 1]
    let good = 0
    if abs(qend - $want*$vsup) < 0.1*$vsup & tq > 0
      if tq - $tck < 1.1*$ref_a0
        let good = 1
      end
    end
    if good = 1
      set hi_a0 = $x_a0
      if $kk < 3
        let s = $tck - tp
      else
        let s = tp - $tck
      end
      set sep_a0 = "$&s"
    else
      set lo_a0 = $x_a0
    end
    let tq = -1
    let tp = -1
    meas tran tq when v(xwd0.data_q)=$half cross=1 td=3.9n > /dev/null
    meas tran tp when v(d0)=$half cross=last > /dev/null
    let qv = v(xwd0.data_q)
    let qend = qv[length(qv) - 1]
    let good = 0
    if abs(qend - $want*$vsup) < 0.1*$vsup & tq > 0
      if tq - $tck < 1.1*$ref_d
        let good = 1
      end
    end
    if good = 1
      set hi_d = $x_d
      if $kk < 3
        let s = $tck - tp
      else
        let s = tp - $tck
      end
      set sep_d = "$&s"
    else
      set lo_d = $x_d
    end
    destroy all
  end
  if $hi_a0 > 0.69e-9
    let f = $failed + 1
    set failed = "$&f"
    echo "no passing separation for a0 in case $kk"
  end
  let s_ns = 1e9*$sep_a0
  echo "a0_$names[$kk]_ns = $&s_ns"
  if $kk < 3
    if $sep_a0 > $worst_setup_a0
      set worst_setup_a0 = $sep_a0
    end
  else
    if $sep_a0 > $worst_hold_a0
      set worst_hold_a0 = $sep_a0
    end
  end
  if $hi_d > 0.69e-9
    let f = $failed + 1
    set failed = "$&f"
    echo "no passing separation for d in case $kk"
  end
  let s_ns = 1e9*$sep_d
  echo "d_$names[$kk]_ns = $&s_ns"
  if $kk < 3
    if $sep_d > $worst_setup_d
      set worst_setup_d = $sep_d
    end
  else
    if $sep_d > $worst_hold_d
      set worst_hold_d = $sep_d
    end
  end
end

let v = 1e9*$worst_setup_a0
echo "a0_pin_setup_ns = $&v"
let v = 1e9*$worst_hold_a0
echo "a0_pin_hold_ns = $&v"
let v = 1e9*$worst_setup_d
echo "d_pin_setup_ns = $&v"
let v = 1e9*$worst_hold_d
echo "d_pin_hold_ns = $&v"
echo "failed_measures = $failed"
.endc
.end
