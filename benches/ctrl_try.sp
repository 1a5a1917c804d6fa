sleep controller through d_cosim, both start states
.include $ROOT/benches/ctrl_cosim.inc
.option method=gear reltol=1e-4

* The controller starts in reset, or asleep with asleep_start = 1. An
* ngspice process can run only one Icarus simulation, so each start state
* takes its own run of this deck (--at asleep_start=0,1). The .csparam copy
* lets the control section choose its expected values.
.param asleep_start = 0
.csparam asleep_start = {asleep_start}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK
* 50 MHz: rising edges at 10 ns + 20 ns * n, falling edges 10 ns later.
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk clk clk_src vbench 0 sg13g2_buf_1

* STIMULUS AND CONTROLLER
* sleep_req moves 1 ns after a rising edge, as the microcontroller's flops
* launch it, so a change after edge n is s(n+1).
.if (asleep_start == 1)
vrst rst_n 0 {vdd}
vreq sleep_req 0 pwl(0 {vdd} 51n {vdd} 51.1n 0 91n 0 91.1n {vdd} 111n {vdd}
+ 111.1n 0 151n 0 151.1n {vdd} 191n {vdd} 191.1n 0 231n 0 231.1n {vdd}
+ 291n {vdd} 291.1n 0)
xctrl clk rst_n sleep_req sleep pre wl_en vdd 0 ctrl_cosim_asleep
.else
vrst rst_n 0 pwl(0 0 25n 0 25.1n {vdd})
vreq sleep_req 0 pwl(0 0 51n 0 51.1n {vdd} 131n {vdd} 131.1n 0 171n 0
+ 171.1n {vdd} 191n {vdd} 191.1n 0 231n 0 231.1n {vdd} 271n {vdd} 271.1n 0)
xctrl clk rst_n sleep_req sleep pre wl_en vdd 0 ctrl_cosim
.endif

* nominal pin loads
csleep sleep 0 10f
cpre pre 0 10f
cwl_en wl_en 0 10f

.control
tran 10p 325n 0 50p

* EXPECTED OUTPUTS
* Entry 0 is the operating point. Entry i is sampled 2 ns after the clock
* edge at 10 ns * i, a rising edge for odd i.
if asleep_start = 1
  * Asleep from time 0 and woken by s(3) = 0. A one-cycle request at s(5),
  * a two-cycle request at s(8) and s(9), and a three-cycle request from
  * s(12) to s(14) follow.
  compose want_sleep values 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0
  compose want_pre   values 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 1 0
  compose want_wl_en values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 0 0 0 0 1
else
  * Reset is released at 25 ns, in the low phase. A request from s(3) to
  * s(6) puts the macro to sleep and s(7) = 0 wakes it. A one-cycle request
  * at s(9) and a two-cycle request at s(12) and s(13) follow.
  compose want_sleep values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
  compose want_pre   values 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0
  compose want_wl_en values 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1
end

* CHECKS
let level = v(vdd)[0]
let errors = 0
let checks = 0
let i = 0
while i < length(want_sleep)
  if i = 0
    let at = 0
  else
    let at = 10e-9 * i + 2e-9
  end
  let got_sleep = -1
  let got_pre = -1
  let got_wl_en = -1
  meas tran got_sleep find v(sleep) at=$&at > /dev/null
  meas tran got_pre find v(pre) at=$&at > /dev/null
  meas tran got_wl_en find v(wl_en) at=$&at > /dev/null
  if abs(got_sleep - want_sleep[i] * level) > 0.1 * level
    echo "mismatch: sleep at $&at s is $&got_sleep V"
    let errors = errors + 1
  end
  if abs(got_pre - want_pre[i] * level) > 0.1 * level
    echo "mismatch: pre at $&at s is $&got_pre V"
    let errors = errors + 1
  end
  if abs(got_wl_en - want_wl_en[i] * level) > 0.1 * level
    echo "mismatch: wl_en at $&at s is $&got_wl_en V"
    let errors = errors + 1
  end
  let checks = checks + 3
  let i = i + 1
end

* OVERLAP
* Time points at which pre or sleep is above 90% of the supply together
* with wl_en.
let high = 0.9 * level
let overlap = vecmax((v(pre) gt high) * (v(wl_en) gt high))
let overlap = overlap + vecmax((v(sleep) gt high) * (v(wl_en) gt high))
if overlap > 0
  echo "mismatch: pre or sleep high together with wl_en"
  let errors = errors + 1
end

* DELAY
* From the 50% point of the clock edge to the 50% point of an output.
let half = level / 2
let delay_sleep = -1
let delay_wl_en = -1
if asleep_start = 1
  meas tran delay_sleep trig v(clk) val=$&half rise=4 targ v(sleep) val=$&half fall=1 > /dev/null
  meas tran delay_wl_en trig v(clk) val=$&half fall=4 targ v(wl_en) val=$&half rise=1 > /dev/null
else
  meas tran delay_sleep trig v(clk) val=$&half rise=6 targ v(sleep) val=$&half rise=1 > /dev/null
  meas tran delay_wl_en trig v(clk) val=$&half fall=5 targ v(wl_en) val=$&half fall=1 > /dev/null
end
if delay_sleep < 0 or delay_wl_en < 0
  echo "mismatch: a delay measure found no edge"
  let errors = errors + 1
end
let delay = delay_sleep * 1e9
if delay_wl_en > delay_sleep
  let delay = delay_wl_en * 1e9
end

echo "ctrl_checks = $&checks"
echo "ctrl_errors = $&errors"
echo "ctrl_clk_to_out_ns = $&delay"
.endc
.end
