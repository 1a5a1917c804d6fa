hold margin at the clamped retention supply
.option method=gear reltol=1e-4
* KLU: 16% quicker on the 1536 devices of the array than the default sparse solver, same figure
.option klu
vdd vdd 0 {vdd}
vsleep sleep 0 {vdd}
vbl blsleep 0 0

* RETENTION SUPPLY
* The array sits behind the header with every bitline at ground, where the collapsed periphery
* leaves it, and holds a checkerboard so that both halves of every column leak.
.include $ROOT/cells/array.sp
.include $ROOT/benches/hold_array.inc
xheader sleep slp vdd vdda vddp 0 sleep_header
cvdda vdda 0 150f
cvddp vddp 0 1.6p

* HOLD BUTTERFLY
* The cell under test sits on its own copy of the retention voltage, WL low, bitlines at ground.
vret vret 0 0.5
xcell blsleep blsleep blsleep vret 0 bitcell
vsweep drive 0 0
rq drive xcell.q 1m
rqb drive xcell.qb 1g

.control
op
let retention = v(vdda)
alter vret dc = $&retention
let retention_mv = 1000 * retention
set top = "$&retention"
echo "retention voltage $&retention_mv mV"
alter vsweep dc = 0
dc vsweep 0 $top 4m
alter rq 1g
alter rqb 1m
dc vsweep 0 $top 4m
wrdata hold.dat dc1.v(xcell.q) dc1.v(xcell.qb) dc2.v(xcell.qb) dc2.v(xcell.q)
.endc
.end
