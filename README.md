# damrow

damrow is a 256-bit 6T SRAM hard macro (16 words of 16 bits) for a duty-cycled microcontroller on
IHP SG13G2, built from the 1.2 V sg13_lv devices alone. A word is one row, so every one of the 16
columns has its own precharge, write driver and sense amplifier. In sleep a PMOS header cuts the
periphery off and a diode-stack clamp holds the array at a retention voltage, and the macro wakes
within two cycles of its 50 MHz clock. The bitcell and the sense amplifier were sized by a
hierarchical multi-objective search with NSGA-II, written in Tcl.

Every block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the
device. The column (16 bitcells, precharge and equalize, the write driver's stacks and the sense
amplifier with its latch, Q driver and sleep pull-down) is drawn in Magic by `layout/column.tcl`,
and every whole-macro bench simulates the 16 columns extracted from that drawing, with the
periphery (decoder, sense-enable delay, sleep header, data registers) as schematic with estimated
wire loads.

## Block diagram

```
              VDD (always on)
               |
  SLEEP ---[always-on buffer]--+--> HA ---> VDDA (array)  <--- two-diode clamp from VDD
                               +--> HP ---> VDDP (periphery, 3 pF decap)
  WL_EN ---[always-on inverter]---> WL clamps; WL_EN low also clears the CE and WE registers
  PRE   -----------------------------------------> forced precharge

  CLK --> clock buffer --+--> input registers (CE, WE, A[3:0]; D[15:0] in the columns)
                         +--> WL clock (register and predecode replica)
                         |       +--> 2-to-4 predecoders x2 --> NAND3 + WL driver x16 --> WL[15:0]
                         |       +--> WEN (writes) --> write drivers
                         |       +--> read gate + dummy WL + inverters --> SAE (reads)
                         +--> PRE_B (precharge released at the rising edge, back after WL falls)

  column x16: precharge and equalize | 16 bitcells on BL/BLB | NMOS write driver
              current-latched sense amplifier --> SR latch --> Q driver --> Q[i] (low in sleep)
```

| Block | File |
|---|---|
| bitcell | `cells/bitcell.sp` |
| array, 16 x 16 (typed out by `cells/array.tcl`) | `cells/array.sp` |
| precharge and equalize | `cells/precharge.sp` |
| write driver (the two NMOS stacks) | `cells/write_driver.sp` |
| data register of a column (delay inverters and flop), schematic beside the column | `cells/data_register.sp` |
| sense amplifier, SR latch, Q driver, sleep pull-down | `cells/sense_amp.sp` |
| column, the drawn core | `cells/column.sp`, drawn by `layout/column.tcl` |
| decoder, clock buffer, input registers, WL drivers and clamps | `cells/decoder.sp` |
| sense-enable delay | `cells/se_delay.sp` |
| sleep header, decap and retention clamp | `cells/sleep_header.sp` |
| gates (inv, nand2, nand3, nor2, dff) | `cells/*.sp` |
| top level | `cells/damrow.sp` |
| controller (sleep, wake, precharge and WL enable) | `rtl/damrow_ctrl.sv` |
| real-number model of the macro | `model/damrow.sv` |
| the controller through the kit's OpenROAD flow | `flow/run.sh` (with `flow/config.mk`, `flow/damrow_ctrl.sdc`) |
| the controller's d_cosim wrappers for the benches, one forcing it asleep | `benches/damrow_ctrl_cosim*.sv` |

## Results

The figures come from the whole sign-off, `signoff run signoff/damrow.toml` and
`signoff run signoff/column.toml` (their tables are `build/signoff/NAME/spec/table.md`), in the
clean-clone CI run of commit 25a6003 (below, under Commands), whose netlists, benches and layout
this commit keeps unchanged. The whole-macro benches (function, read, sleep, wake, supply)
simulate the 16 columns extracted from `layout/column.tcl` (capacitance only) with the periphery as
schematic with estimated wire loads; signoff's table marks them "on the schematic" because the
kit cells of the benches (the clock buffer, the pin drivers, the inverters that stand for the
microcontroller flops' clock pins, and the Q loads) have no layout. The bitcell, sense amplifier and sleep
header benches (butterfly, write_trip, hold, offset) are on the schematic. A row over several
corners gives its worst corner.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits, extracted column | tt | function |
| function | 0 bits | 0 bits at each of the five corners, extracted column | all | function |
| read_access | at most 5 ns | 2.70 ns, extracted column (1.62 ns at tt) | ss_cold | read |
| read_access_stretch | at most 3.5 ns | 2.70 ns, extracted column | ss_cold | read |
| read_noise_margin, mean - 3 sigma | at least 100 mV | 119.9 mV, worst of five corners, schematic | ff_hot | butterfly, 30 samples |
| write_margin, mean - 3 sigma | at least 200 mV | 247.5 mV, worst of five corners, schematic | ss_cold | write_trip, 30 samples |
| hold_margin, mean - 3 sigma | at least 50 mV | 119.2 mV (ff_hot and ss_cold), schematic | ss_cold | hold, 30 samples |
| sleep_leakage | at most 300 nA | 206.2 nA, extracted column | ff_hot | sleep |
| sleep_readback | 0 bits | 0 bits, extracted column | ff_hot | sleep |
| sleep_leakage_stretch | at most 120 nA | 206.2 nA, not met | ff_hot | sleep |
| wake_up | at most 30 ns | 22.7 ns, extracted column | ss_cold | wake |
| supply_current | at most 80 uA | 71.0 uA, extracted column | tt | supply |
| model_access | at most 15 % | not built | | |
| controller_bench, controller_reset, controller_route and the four slack rows | | not built | | |
| offset_sigma (project row) | at most 45 mV | 41.4 mV, worst of five corners, schematic | ff_hot | offset, 30 samples |
| split_six_sigma (project row) | at least 270 mV | 607.7 mV, extracted column, worst of five corners | sf_cold | read |
| hold_margin_fs_hot (project row) | at least 50 mV | 112.3 mV, schematic | fs_hot | hold, 30 samples |
| column DRC and LVS (`signoff/column.toml`) | clean | clean, drawn layout | | KLayout deck of the kit, Netgen |
| latchup_tie_distance and the four wide-metal rows (project rows) | 0 violations | 0 each, drawn layout | | rules (`layout/own_rules.tcl`) |

Read access at each corner, clock edge to the last Q bit. The schematic column has no wire of its
own since its ideal bitline loads were taken out, and its bitcells no junction area, so it reads
faster than the drawn one. The two extracted figures are the same bench on the same extraction and
differ by up to 0.8 % (0.4 % with the kit flops that launched the pins before): the column's
subcircuit is the same in both decks, but the periphery reaches ngspice from signoff's netlist in
one and from the deck's own includes in the other. The cause of the difference was not traced
further.

| Corner | Schematic column | Extracted, `signoff/column.toml` | Extracted, `signoff/damrow.toml` |
|---|---|---|---|
| tt | 1.506 ns | 1.605 ns | 1.617 ns |
| ss_cold | 2.507 ns | 2.682 ns | 2.700 ns |
| ff_hot | 1.037 ns | 1.098 ns | 1.106 ns |
| sf_cold | 1.928 ns | 2.048 ns | 2.063 ns |
| fs_hot | 1.940 ns | 2.079 ns | 2.092 ns |

Schematic runs: `signoff sim signoff/damrow.toml read --corner C --schematic --at column_view=0`,
on the benches of commit 25a6003. Extracted runs: the two sign-offs of that commit's CI, each at
all five corners.

The drawn column (`doc/column.png`, made by `doc/plots/column.py` from `build/layout/column.gds`)
is 3.60 um x 49.28 um, 177.4 um2, and the bitcell 3.60 um x 1.63 um, 5.87 um2, stepped in mirrored
pairs that share the bitline and supply contacts (`signoff run signoff/column.toml`,
column.area_um2, and `layout/column.tcl`).

![The drawn column, bitcells on the left, then precharge, write driver and sense amplifier](doc/column.png)

Only a run whose last line is SIGNOFF PASS is signed off. Today the verdict of
`signoff/damrow.toml` is SIGNOFF OPEN, and every open item, with its reason, stands in
`signoff/pending`: the model, the controller's own benches and its flow are still to come.

## Model

`model/damrow.sv` is a real-number SystemVerilog model with the macro's signal pins (the corner,
and with it the supply, comes from its parameter file, `+damrow_parameters=FILE`). It performs one
access a cycle at the rising edge of CLK, holds Q through write and idle cycles, pulls Q low in
sleep, makes Q unknown from a wake to the next read (the SR latches come up with VDDP in either
state, as the wake bench shows), and keeps the words through sleep at the clamp's voltage. With the clamp left out
(parameter `CLAMP = 0`) the array's supply is cut in sleep and every word becomes X. An access
made while PRE is high, or after PRE fell before the headers, VDDP and the bitlines were up, gives
X. Its figures follow three equations:

| Figure | Equation |
|---|---|
| read access, clock edge to Q | t_clk_wl + t_wl_sae + t_sae_q |
| wake-up, edge k to the first valid Q | one clock period + read access, with X where t_header + t_vddp + t_precharge exceed half a period |
| sleep leakage | 256 x i_cell at the retention voltage + i_header_off (HP) + i_always_on |

The model bench (`benches/model.tcl`) is a command bench of `signoff/damrow.toml` that runs at
every corner. It takes the ten parameters from three block runs at that corner, each through
signoff's header and netlist:

- timing (`benches/model_timing.sp`): the decoder with its wire loads, the sense-enable delay, and
  one drawn column with its own bitcells for SAE to Q, as the slower of a falling and a rising Q.
  The other 15 columns are there as wordline and SAE loads.
- sleep (`benches/model_sleep.sp`): the header, clamp and array at their sleep operating point,
  which give the retention voltage, the array's current, HP's off-current with VDDP at ground, and
  the always-on gates.
- wake (`benches/model_wake.sp`): the header with the 16 drawn columns on VDDA and VDDP, from the
  sleep state, SLEEP falling while PRE holds the precharge on.

Icarus then runs the model with those parameters (`benches/model_top.sv` times a read and a wake),
and a short read of the whole macro on the configuration's column is the reference
(`benches/model_read.sp`, words 1 then 2 from the stored state, every bit toggling in the second
access). model.access_error_pct is the model's read access against that read. The short read
equals the read bench's access within 0.4 % at every corner:

MODEL_TABLE_PLACEHOLDER

## Controller

| Bench | What it does | Figure |
|---|---|---|
| ctrl_bench (`benches/ctrl_bench.sv`) | The controller and the model as the macro wires them, 4000 cycles of seeded traffic (seed 7): reads and writes, sleep requests of one, two and many cycles, accesses launched at j, j+1, in sleep, at k and k+1, resets awake and asleep. A scoreboard holds every access against the event table in the datasheet, Q low in sleep, the words through every sleep, and pre and wl_en never high together | failures |
| ctrl_reset (`benches/ctrl_reset.sv`) | Eight controllers from an all-X start, reset asserted and released in either clock phase with sleep_req unknown or random, every output sampled after assertion, over the held edges and for ten cycles after release | unknown_outputs |
| flow (`flow/run.sh`) | `rtl/damrow_ctrl.sv` through the kit's stock OpenROAD flow (ihp-sg13g2, two cores) to a routed block, then setup and hold timed at the slow and at the fast corner, one corner a session, each with a 5 % derate (`set_timing_derate -early 0.95 -late 1.05`). pre, the AND of a rising-edge and a falling-edge flop, is kept as one gate (`flow/keep.tcl`) and checked in the routed design | route_violations and the four slacks |

`tclsh benches/ctrl.tcl bench` (or `reset`) and `make flow` run them by hand.

## Planted faults

Each is a patch that signoff applies to a copy of the project, and each must make its row fail.

| Patch | Slip | Caught by | Effect |
|---|---|---|---|
| `tests/faults/bitcell_swapped_ratio.patch` | pull-down and access widths swapped in the bitcell | read_noise_margin | cell ratio below 1 |
| `tests/faults/bitcell_pullup_length.patch` | the bitcell's pull-ups at the kit's minimum length | write_margin | moves the model's sleep leakage at ff_hot from 251.9 to 423.6 nA (+68 %), with the retention voltage from 661 to 580 mV; the write margin at sf_cold falls to 154.6 mV (30 samples) |
| `tests/faults/sa_input_pair_width.patch` (`signoff/column.toml`) | one device of the drawn sense amplifier's input pair drawn wider | LVS | the layout no longer matches the schematic |
| `tests/faults/ctrl_wl_en_armed.patch` | `state == ARMED` dropped from the wl_en assignment, so wl_en falls a cycle early | controller_bench | 1189 failures: every access launched at j is dropped |

The effects were measured by hand, each in a copy of the project with its patch applied: the
model bench at ff_hot and the write_trip bench at sf_cold with 30 samples
(`signoff sim signoff/damrow.toml model --corner ff_hot`, `... write_trip --corner sf_cold`), and
`tclsh benches/ctrl.tcl bench`. Without the patch the same model run gives 251.9 nA and 661 mV
(`build/runs/model_ff_hot`).

## Sizing

`make sizing` runs the three searches in `sizing/` and writes their fronts as CSV beside them. The
population and generation counts are fixed in the Makefile, and the seeds in the scripts, so a run
gives the same fronts on any host. The method follows "Artificial Neural Network-Powered Analog/RF
Circuit Design Automation" (Sections 3.3 and 6): NSGA-II on each block, then the fronts combined
bottom-up through equations.

| Front | Search | Objectives | File | Time on this machine |
|---|---|---|---|---|
| bitcell | 24 x 12, seeds 7 and 1001 | RNM at fs_hot, write trip at sf_cold, read current at ss_cold, leakage at 0.66 V ff_hot | `sizing/bitcell_front.csv` | 618 s |
| sense amplifier | 16 x 10, seeds 11 and 2001 | offset sigma, SAE-to-Q delay at a six-sigma split, energy | `sizing/sense_amp_front.csv` | 1291 s |
| macro | every pair of the two fronts | access time, energy, leakage | `sizing/macro_front.csv` | under 1 s |

No bitcell met the bound of 0.8 nA per cell with its bitlines at ground (the least was 0.93 nA),
so the front holds the best points that meet both margins, and the least-leakage one was taken
(Design failures, "The sleep-leakage bound per cell was not met by the search"). The macro choice is the least leakage within 2 ns of predicted access, then the
least energy: bitcell row 1 with sense amplifier row 13.

| Figure | Predicted by `sizing/macro.tcl` | Transistors |
|---|---|---|
| Access time at ss_cold | 1.49 ns | 2.69 ns (read bench, extracted column) |
| Energy per access at tt | 1.30 pJ | 1.70 pJ (71.0 uA x 1.2 V / 50 MHz, supply bench, alternating reads and writes, extracted column) |
| Sleep leakage at ff_hot | 267 nA (cells at 0.93 nA with bitlines at ground, plus 30 nA of periphery) | 206.2 nA (sleep bench, bitlines floating, extracted column) |

The access prediction took 0.80 ns from the clock pin to the wordline, an estimate made before the
decoder was built. On transistors the wordline rises 1.35 ns after the clock at ss_cold (read
bench, extracted column, whose wordline carries 2.4 fF of wire in each of the 16 columns), and the
sense enable, which a dummy wordline with
the same load times, waits longer than six offset budgets need (the split is 608 mV at sf_cold,
where 270 mV would do). Together these make up most of the difference.

## Commands

On a fresh machine with the image's tools (ngspice 45, Icarus Verilog 13, OpenROAD with its flow
scripts under FLOW_HOME, the IHP kit under PDK_ROOT and signoff), two commands do all the set-up:

```
make function    # builds the netlists and the controller, then the whole-macro function bench at tt
make test        # the Tcl tests: search, butterfly, readers, combination, model, decks, controller, own rules
```

`make layout` draws the column (Magic, `layout/column.tcl`) into `build/layout/column.gds`,
`make signoff` runs both sign-offs, `make runtimes` prints the CPU time of each bench and corner
of the last sign-off, `make flow` takes the controller through OpenROAD, `make crossings` the
crossing runs and `make pin_timing` the pin setup and hold search, both outside CI, `make sizing`
the searches, and `make plots` the datasheet plots and the picture of the column. The plots need
gnuplot, which `make gnuplot` (called by `make plots`) installs from Debian as gnuplot-nox where it
is missing, and KLayout's Python module in the interpreter that `PYTHON_EXE` names.

signoff is a required tool: the project judges its figures with it and writes no checks of its
own for what it checks, and only a run whose last line is SIGNOFF PASS is signed off. Beside it,
`layout/own_rules.tcl` measures two of the kit's rules (LU.b and the wide-metal spacing) as the
specification asks, and its figures are rows of `signoff/column.toml`.

CI (`.ci/run`) builds everything from source, runs `make test`, then `signoff run` on
`signoff/damrow.toml` (one and a half slots a core) and `signoff/column.toml` (two slots) side by
side, and prints the CPU time of each bench and corner. On a clean clone of commit 25a6003 with an
empty HOME, on this machine's 8 cores, it took 1558 s (26.0 min) and was green: `signoff/column.toml`
gave SIGNOFF PASS and `signoff/damrow.toml` SIGNOFF OPEN, with only the items of `signoff/pending`
open. That meets the aim of 30 minutes. The first landing of the extracted column took 2196 s
(commit e4c5576); the cut since then is in Design review findings (case L-R1) and Design failures.

The CPU time of that run, from `doc/runtimes.sh`. Every ngspice run is one thread; while more
runs were up than there are cores, each run is counted with its share of the cores over its life,
so these figures are estimates:

| Bench | Runs | CPU-min |
|---|---|---|
| function, five corners | 5 | 15.0 to 17.3 each, 79.1 in all |
| read, five corners, in each configuration | 10 | 4.5 to 6.0 each, 52.1 in all |
| sleep at ff_hot | 1 | 12.4 |
| supply at tt | 1 | 10.2 |
| wake at ss_cold | 1 | 2.6 |
| hold, 30 samples at ff_hot, ss_cold and fs_hot | 90 | 22.3 |
| offset, butterfly and write_trip, 30 samples at five corners | 450 | 6.9 |
| in all | | 185.3 (160.5 for the macro, 24.8 for the column) |

Two changes took CI from 2196 s to 1558 s. The microcontroller's 22 kit flops in the whole-macro
benches, 19 % of the time of the function bench's first 120 ns at tt, became event-driven flops behind kit buffers that change the
pins no later than the kit flops did. And signoff starts runs in the order of the specification's
rows, so the sleep and supply runs waited behind 360 mismatch samples and ended the run with the
other cores idle; the whole macro's sign-off now has 12 slots on the 8 cores, and its long runs
start early.

## Documents

- `doc/design_review.rst`: the review findings and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: the crossing runs beyond the five corners, with each figure and its run.
- `doc/column.png`: the drawn column.
- `doc/device_leakage.rst`: off-current of the sg13_lv devices against W and L.
- `doc/bitcell_front.png`, `doc/sense_amp_front.png`, `doc/butterfly.png`: the fronts and the read
  and hold butterflies at fs_hot.
