dff clock-to-Q, setup and hold
.param tdata=3n v0=0 v1=0 v2=1
vdd vdd 0 {vdd}
vrb rb0 0 pwl(0 0 0.5n 0 0.55n {vdd})
vck ck0 0 pulse(0 {vdd} 1.5n 50p 50p 1.2n 2.5n)
vd d0 0 pwl(0 {v0*vdd} 2.5n {v0*vdd} 2.55n {v1*vdd} {tdata} {v1*vdd} {tdata+50p} {v2*vdd})

* EDGES SHAPED AS IN THE DECODER
xck1 ck0 ck1 vdd 0 inv wn=0.3u wp=0.6u
xck2 ck1 ck vdd 0 inv wn=1.2u wp=2.4u
xd1 d0 d1 vdd 0 inv wn=0.15u wp=0.3u
xd2 d1 d vdd 0 inv wn=0.3u wp=0.6u
xrb1 rb0 rb1 vdd 0 inv
xrb2 rb1 rb vdd 0 inv
cck ck 0 15f

xdut d ck rb q qb vdd 0 dff
cq q 0 3f
cqb qb 0 3f

.option method=gear reltol=1e-4 noinit
.tran 2p 5.5n 0 5p

.control
* Vectors live in the plot of the run that made them, so state that
* outlives a run is kept in shell variables.
set failed = 0
set tsrc = 4.0e-9
set lv0 = ( 0 1 0 1 )
set lv1 = ( 0 1 1 0 )
set lv2 = ( 1 0 0 1 )
set names = ( setup_rise setup_fall hold_rise hold_fall )
set worst_setup = -1
set worst_hold = -1
set worst_cq = 0
set worst_cqb = 0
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
    let tdat = $tsrc + 1.2e-9
  end
  alterparam tdata = $&tdat
  reset
  run
  meas tran vsup find v(vdd) at=1n > /dev/null
  let half = vsup/2
  set vsup = "$&vsup"
  set half = "$&half"
  let tck = -1
  let tq = -1
  let tqb = -1
  meas tran tck when v(ck)=$half rise=2 > /dev/null
  meas tran tq when v(q)=$half cross=1 td=3.8n > /dev/null
  meas tran tqb when v(qb)=$half cross=1 td=3.8n > /dev/null
  if tq < 0 | tqb < 0 | tck < 0
    let f = $failed + 1
    set failed = "$&f"
    echo "reference run found no output edge in case $kk"
  end
  set tck = "$&tck"
  let ref = tq - tck
  let refb = tqb - tck
  set ref = "$&ref"
  if ref > $worst_cq
    set worst_cq = "$&ref"
  end
  if refb > $worst_cqb
    set worst_cqb = "$&refb"
  end

  * bisection on the separation x, larger x passes
  if $kk < 3
    set lo = -0.2e-9
  else
    set lo = -0.4e-9
  end
  set hi = 0.6e-9
  set sep = 1
  repeat 13
    let x = ($lo + $hi)/2
    if $kk < 3
      let tdat = $tsrc - x - 25p
    else
      let tdat = $tsrc + x - 25p
    end
    set x = "$&x"
    alterparam tdata = $&tdat
    reset
    run
    let tq = -1
    let tdm = -1
    meas tran tq when v(q)=$half cross=1 td=3.8n > /dev/null
    meas tran tdm when v(d)=$half cross=last > /dev/null
    let qend = v(q)[length(v(q)) - 1]
    let good = 0
    if abs(qend - $want*$vsup) < 0.1*$vsup & tq > 0
      if tq - $tck < 1.1*$ref
        let good = 1
      end
    end
    if good = 1
      set hi = $x
      if $kk < 3
        let sep = $tck - tdm
      else
        let sep = tdm - $tck
      end
      set sep = "$&sep"
    else
      set lo = $x
    end
    destroy all
  end
  if $hi > 0.59e-9
    let f = $failed + 1
    set failed = "$&f"
    echo "no passing separation in case $kk"
  end
  let sep_ps = 1e12*$sep
  echo "dff_$names[$kk]_ps = $&sep_ps"
  if $kk < 3
    if $sep > $worst_setup
      set worst_setup = $sep
    end
  else
    if $sep > $worst_hold
      set worst_hold = $sep
    end
  end
end

let v = 1e12*$worst_setup
echo "dff_setup_ps = $&v"
let v = 1e12*$worst_hold
echo "dff_hold_ps = $&v"
let v = 1e12*$worst_cq
echo "dff_clk_q_ps = $&v"
let v = 1e12*$worst_cqb
echo "dff_clk_qb_ps = $&v"
echo "failed_measures = $failed"
.endc
.end
