hold bench, first step: the retention voltage that the clamp holds
.option method=gear reltol=1e-4
* KLU: 16% quicker on the 1536 devices of the array than the default sparse solver, same figure
.option klu
vdd vdd 0 {vdd}
vsleep sleep 0 {vdd}
vbl blsleep 0 0

* RETENTION SUPPLY
* The array sits behind the header with every bitline at ground, where the collapsed periphery
* leaves it, and holds a checkerboard so that both halves of every column leak.
.include $ROOT/cells/header.sp
.include $ROOT/cells/clamp.sp
.include $ROOT/cells/bitcell.sp
.include $ROOT/cells/array.sp
.include $ROOT/benches/hold_array.inc
xheader sleep slp vdd vddp 0 header
xclamp slp vdd vdda clamp
cvdda vdda 0 150f
cvddp vddp 0 1.6p

.control
op
let retention_v = v(vdda)
echo "retention_v = $&retention_v"
.endc
.end
