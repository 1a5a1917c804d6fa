bitline write-trip voltage of the bitcell, WL high, BL swept down
.option reltol=1e-4
vdd vdda 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl vdda 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
let top = @vdd[dc]
dc vbl $&top 0 -1m
meas dc trip find v(bl) when v(xcell.q)=v(xcell.qb) > meas.log
let margin = trip*1000
echo "write_margin_mv = $&margin"
.endc
.end
