read butterfly of the bitcell, WL high, bitlines at VDD
.option reltol=1e-4
vdd vdda 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl vdda 0 bitcell

* LOOP BREAK
* One node at a time is forced through a small resistor while the other one's
* resistor is opened, so both halves come from the same mismatch draw.
vsweep drive 0 0
rq drive xcell.q 1m
rqb drive xcell.qb 1g

.control
let top = @vdd[dc]
dc vsweep 0 $&top 2m
alter rq 1g
alter rqb 1m
dc vsweep 0 $&top 2m
wrdata butterfly.dat dc1.v(xcell.q) dc1.v(xcell.qb) dc2.v(xcell.qb) dc2.v(xcell.q)
.endc
.end
