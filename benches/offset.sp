input offset of the sense amplifier, split searched until the decision flips
.option method=gear reltol=1e-4
vdd vddp 0 {vdd}
vbench vbench 0 {vdd}
vslp slp 0 0

* BITLINES
* Each bitline is fed through a source resistance into the column's bitline load.
vbl blsource 0 {vdd}
vblb blbsource 0 {vdd}
rbl blsource bl 5k
rblb blbsource blb 5k
cbl bl 0 20f
cblb blb 0 20f

* SENSE ENABLE
vsae saesource 0 pulse(0 {vdd} 2n 100p 100p 2n 10n)
xsaebuffer sae saesource vbench 0 sg13g2_buf_4

xsa bl blb sae q slp vddp 0 sense_amp

* Q LOAD
cq q 0 8f
xqload qload q vbench 0 sg13g2_inv_1

.control
let top = @vdd[dc]
let low = -0.15
let high = 0.15
repeat 14
  let split = (low + high) / 2
  let negative = split lt 0
  let vbl = top + split * negative
  let vblb = top - split * (1 - negative)
  alter vbl dc = $&vbl
  alter vblb dc = $&vblb
  tran 5p 3.6n 0 20p
  meas tran qend find v(q) at=3.5n > meas.log
  if qend gt top / 2
    let high = split
  else
    let low = split
  end
  destroy all
end
let offset = 500 * (low + high)
echo "offset_mv = $&offset"
.endc
.end
