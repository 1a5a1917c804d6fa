divider sweep for the pool and run tests
vin in 0 0
r1 in out 1k
r2 out 0 3k
.control
dc vin 0 1.2 0.12
set wr_vecnames
set wr_singlescale
wrdata div.dat v(out) i(vin)
let gain = v(out)[10] / v(in)[10]
echo "gain = $&gain"
print gain
.endc
.end
