model blocks: retention voltage and leakage in sleep
.option method=gear reltol=1e-4
.option klu

* SLEEP STATE
* The array sits behind the header with every bitline at ground, as in the hold bench. The array's
* current passes vmeasure_array, the off header HP feeds a collapsed periphery (vperiphery at 0 V,
* its full drain voltage), and what else the supply gives goes to the always-on gates.
vdd vdd 0 {vdd}
vsleep sleep 0 {vdd}
vbl blsleep 0 0
.include $ROOT/cells/header.sp
.include $ROOT/cells/clamp.sp
.include $ROOT/cells/inv.sp
.include $ROOT/cells/array.sp
xheader sleep slp vdd vperiphery 0 header
xclamp slp vdd vdda_header clamp
vmeasure_array vdda_header vdda 0
vperiphery vperiphery 0 0
.include $ROOT/benches/hold_array.inc
cvdda vdda 0 150f

* The wordline clamps' driver, on VDD with WL_EN low (cells/decoder.sp, XCLAMPDRV)
vwl_en wl_en 0 0
xclamp_driver wl_en clamp vdd 0 inv wn=0.3u wp=0.45u

.control
set noaskquit
op
let v_retention_v = v(vdda)
let i_array_na = 1e9 * i(vmeasure_array)
let i_header_off_na = 1e9 * i(vperiphery)
let i_always_on_na = -1e9 * i(vdd) - i_array_na - i_header_off_na
echo "v_retention_v = $&v_retention_v"
echo "i_array_na = $&i_array_na"
echo "i_header_off_na = $&i_header_off_na"
echo "i_always_on_na = $&i_always_on_na"
.endc
.end
