hold bench, second step: the hold butterfly at the retention voltage
.option method=gear reltol=1e-4

* HOLD BUTTERFLY
* The cell sits on the retention voltage of the first step (the parameter retention), WL low,
* bitlines at ground. One node at a time is forced through a small resistor while the other
* one's resistor is opened, so both halves come from the same mismatch draw.
.include $ROOT/cells/bitcell.sp
vret vret 0 {retention}
vbl blsleep 0 0
xcell blsleep blsleep blsleep vret 0 bitcell
vsweep drive 0 0
rq drive xcell.q 1m
rqb drive xcell.qb 1g

.control
let top = @vret[dc]
dc vsweep 0 $&top 4m
alter rq 1g
alter rqb 1m
dc vsweep 0 $&top 4m
wrdata hold.dat dc1.v(xcell.q) dc1.v(xcell.qb) dc2.v(xcell.qb) dc2.v(xcell.q)
.endc
.end
