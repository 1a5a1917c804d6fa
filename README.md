# damrow

damrow is a 256-bit 6T SRAM hard macro (16 words of 16 bits) for a duty-cycled microcontroller on
IHP SG13G2, built from the 1.2 V sg13_lv devices alone. A word is one row, so every one of the 16
columns has its own precharge, write driver and sense amplifier. In sleep a PMOS header cuts the
periphery off and a diode-stack clamp holds the array at a retention voltage, and the macro wakes
within two cycles of its 50 MHz clock. The bitcell and the sense amplifier were sized by a
hierarchical multi-objective search with NSGA-II, written in Tcl.

Every block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the
device, and every block is drawn in Magic, one script a block in `layout/`: the column (16
bitcells, precharge and equalize, the write driver's stacks and the sense amplifier with its
latch, Q driver and sleep pull-down), the decoder with its control block, the data register, the
sense-enable delay with its dummy wordline, the periphery header with its decap, and the clamp
with the array header. `layout/damrow.tcl` places them around the 16 abutted columns and writes
the macro's GDS and LEF abstract. The whole-macro benches simulate the blocks extracted from that
drawing, and `signoff/macro.toml` signs off the flat extracted macro.

## Block diagram

```
              VDD (always on)
               |
  SLEEP ---[always-on buffer]--+--> HA ---> VDDA (array)  <--- two-diode clamp from VDD   (clamp)
                               +--> HP ---> VDDP (periphery, 3 pF decap)               (header)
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

| Block | Schematic | Layout |
|---|---|---|
| bitcell | `cells/bitcell.sp` | `layout/column.tcl` |
| array, 16 x 16 (typed out by `cells/array.tcl`), for the hold and model benches | `cells/array.sp` | |
| precharge and equalize | `cells/precharge.sp` | `layout/column.tcl` |
| write driver (the two NMOS stacks) | `cells/write_driver.sp` | `layout/column.tcl` |
| sense amplifier, SR latch, Q driver, sleep pull-down | `cells/sense_amp.sp` | `layout/column.tcl` |
| column: 16 bitcells, precharge, write driver, sense amplifier | `cells/column.sp` | `layout/column.tcl` |
| data register of a column (delay inverters and flop) | `cells/data_register.sp` | `layout/data_register.tcl` |
| decoder, clock buffer, input registers, WL drivers and clamps | `cells/decoder.sp` | `layout/decoder.tcl` |
| sense-enable delay with its dummy wordline | `cells/se_delay.sp` | `layout/se_delay.tcl` |
| periphery header (HP), always-on buffer, decap | `cells/header.sp` | `layout/header.tcl` |
| array header (HA) and retention clamp | `cells/clamp.sp` | `layout/clamp.tcl` |
| gates (inv, nand2, nand3, nor2, dff) | `cells/*.sp` | `layout/gates.tcl` (tiles) |
| top level | `cells/damrow.sp` | `layout/damrow.tcl` |
| controller (sleep, wake, precharge and WL enable) | `rtl/damrow_ctrl.sv` | |
| real-number model of the macro | `model/damrow.sv` | |
| the controller through the kit's OpenROAD flow | `flow/run.sh` (with `flow/config.mk`, `flow/damrow_ctrl.sdc`) | |
| the controller's d_cosim wrappers for the benches, one forcing it asleep | `benches/damrow_ctrl_cosim*.sv` | |

`layout/floorplan.tcl` holds the floor plan that every block script reads, and `layout/draw.tcl`
a few shared drawing procedures.

## Results

The figures come from the whole sign-off, `signoff run signoff/damrow.toml` and
`signoff run signoff/column.toml` (their tables are `build/signoff/NAME/spec/table.md`), in the
clean-clone CI run of commit 4f7ab97 (below, under Commands), whose netlists, benches, model,
controller and layout this commit keeps unchanged. Both gave SIGNOFF PASS. The whole-macro benches
(function, read, sleep, wake, supply, and the model bench's short read) simulate the 16 columns
extracted from `layout/column.tcl` (capacitance only) with the periphery as schematic with
estimated wire loads; signoff's table marks them "on the schematic" because the kit cells of the
benches (the clock buffer, the pin drivers, the inverters that stand for the microcontroller
flops' clock pins, and the Q loads) have no layout. The bitcell, sense amplifier and sleep header
benches (butterfly, write_trip, hold, offset) are on the schematic. A row over several corners
gives its worst corner.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits, extracted column | tt | function |
| function | 0 bits | 0 bits at each of the five corners, extracted column | all | function |
| read_access | at most 5 ns | 2.70 ns, extracted column (1.62 ns at tt) | ss_cold | read |
| read_access_stretch | at most 3.5 ns | 2.70 ns, extracted column | ss_cold | read |
| read_noise_margin, mean - 3 sigma | at least 100 mV | 119.9 mV, worst of five corners, schematic | ff_hot | butterfly, 30 samples |
| write_margin, mean - 3 sigma | at least 200 mV | 247.5 mV, worst of five corners, schematic | ss_cold | write_trip, 30 samples |
| hold_margin, mean - 3 sigma | at least 50 mV | 127.6 mV (234.2 mV at ff_hot), schematic | ss_cold | hold, 30 samples |
| sleep_leakage | at most 300 nA | 206.2 nA, extracted column | ff_hot | sleep |
| sleep_readback | 0 bits | 0 bits, extracted column | ff_hot | sleep |
| sleep_leakage_stretch | at most 120 nA | 206.2 nA, not met | ff_hot | sleep |
| wake_up | at most 30 ns | 22.7 ns, extracted column | ss_cold | wake |
| supply_current | at most 80 uA | 71.0 uA, extracted column | tt | supply |
| model_access | at most 15 % | 4.95 %, model against the extracted column (3.8 to 4.9 % over the five corners) | fs_hot | model |
| controller_bench | 0 checks | 0 failed | | ctrl_bench |
| controller_reset | 0 outputs | 0 unknown | | ctrl_reset |
| controller_route | 0 violations | 0 | | flow |
| controller_setup_slow, controller_hold_slow | at least 0 ns | 5.068 ns, 0.262 ns | slow, 5 % derate | flow |
| controller_setup_fast, controller_hold_fast | at least 0 ns | 5.620 ns, 0.161 ns | fast, 5 % derate | flow |
| offset_sigma (project row) | at most 45 mV | 41.4 mV, worst of five corners, schematic | ff_hot | offset, 30 samples |
| split_six_sigma (project row) | at least 270 mV | 607.7 mV, extracted column, worst of five corners | sf_cold | read |
| hold_margin_fs_hot (project row) | at least 50 mV | 109.6 mV, schematic | fs_hot | hold, 30 samples |
| column DRC and LVS (`signoff/column.toml`) | clean | clean, drawn layout | | KLayout deck of the kit, Netgen |
| latchup_tie_distance and the four wide-metal rows (project rows) | 0 violations | 0 each, drawn layout | | rules (`layout/own_rules.tcl`) |
| planted faults | each caught | 4 of 4 caught (3 in `signoff/damrow.toml`, 1 in `signoff/column.toml`) | | see Planted faults |

The design holds no feedback amplifier and no self-biased block: the clamp is a diode stack that
its own leakage biases, and the sense amplifier is a clocked latch. No stability or start-up row
applies.

The hold figures changed with this commit's hold bench, whose butterfly runs without the array
(`benches/hold.tcl`): the nominal margin is the same (263.84 mV at ff_hot before and after), but
each sample's cell now takes its mismatch draw in the smaller deck, so the samples are new ones
(fs_hot 112.3 mV before, 109.6 mV now; ss_cold 119.2 and 127.6 mV). Every other figure of the
table is the same as in the CI run of commit 25a6003.

Read access at each corner, clock edge to the last Q bit. The schematic column has no wire of its
own since its ideal bitline loads were taken out, and its bitcells no junction area, so it reads
faster than the drawn one. The two extracted figures are the same bench on the same extraction and
differ by up to 0.8 %: the column's subcircuit is the same in both decks, but the periphery reaches
ngspice from signoff's netlist in one and from the deck's own includes in the other. The cause of
the difference was not traced further. The model's figure is `model_access_ns` of the model bench,
and the short read that it is held against equals the read bench within 0.4 % at every corner.

| Corner | Schematic column | Extracted, `signoff/column.toml` | Extracted, `signoff/damrow.toml` | Short read of the model bench, extracted | Model |
|---|---|---|---|---|---|
| tt | 1.506 ns | 1.605 ns | 1.617 ns | 1.613 ns | 1.544 ns |
| ss_cold | 2.507 ns | 2.682 ns | 2.700 ns | 2.697 ns | 2.573 ns |
| ff_hot | 1.037 ns | 1.098 ns | 1.106 ns | 1.103 ns | 1.061 ns |
| sf_cold | 1.928 ns | 2.048 ns | 2.063 ns | 2.058 ns | 1.966 ns |
| fs_hot | 1.940 ns | 2.079 ns | 2.092 ns | 2.085 ns | 1.982 ns |

Schematic runs: `signoff sim signoff/damrow.toml read --corner C --schematic --at column_view=0`,
on the benches of commit 25a6003 (`build/runs/flops_read_sch_C`), which this commit keeps. The
other columns: the two sign-offs of the CI run of commit 4f7ab97, each at all five corners.
`doc/read_access.png` is made from them by `doc/read_access.tcl` (`make plots`).

![Read access at each corner: schematic column, extracted column and model](doc/read_access.png)

The drawn column (`doc/column.png`, made by `doc/plots/column.py` from `build/layout/column.gds`)
is 3.60 um x 49.28 um, 177.4 um2, and the bitcell 3.60 um x 1.63 um, 5.87 um2, stepped in mirrored
pairs that share the bitline and supply contacts (`signoff run signoff/column.toml`,
column.area_um2, and `layout/column.tcl`).

![The drawn column, bitcells on the left, then precharge, write driver and sense amplifier](doc/column.png)

Only a run whose last line is SIGNOFF PASS is signed off. Both configurations gave SIGNOFF PASS in
that CI run. `signoff/pending` holds one item, the stretch sleep leakage (206.2 nA against 120 nA),
which gates nothing.

## Layout

![The drawn macro: decoder strip on the left, 16 columns above their data registers, the dummy wordline row and the header along the bottom, the right channel and the VDDA bus at the top](doc/damrow.png)

`make layout` draws every block and assembles the macro: `build/layout/damrow.gds` and its LEF
abstract `build/layout/damrow.lef` (Magic's `lef write -hide`: every pin, and an obstruction over
each layer used). Neither is committed. `doc/damrow.png` is drawn from the GDS by
`doc/plots/damrow.py` (`make plots`), with the Metal5 stripes hatched.

| Part | Size |
|---|---|
| macro | 78.00 x 75.05 um, 5853.9 um2 (damrow.area_um2 of `signoff/macro.toml`) |
| column | 3.60 x 49.28 um, 177.4 um2 |
| bitcell | 3.60 x 1.63 um, 5.87 um2, stepped in mirrored pairs that share the bitline and supply contacts |
| data register | 3.60 x 14.65 um, 52.7 um2 |
| decoder strip | 18.00 x 66.93 um, 1204.7 um2 |

The floor plan (`layout/floorplan.tcl`) from the bottom edge: a 1.3 um pin strip; the header row
across the whole width (HP in the middle, the decap either side, the always-on buffer beside HP),
which feeds VDDP up a Metal4 track in every 3.6 um pitch; the dummy wordline row under the 16
column pitches; the 16 data registers, each under its column; the 16 abutted columns; and the
clamp's VDDA bus over the column tops. The decoder strip runs up the left side, its wordline
drivers pitch-matched to the bitcell rows (two rows per 3.26 um mirrored pair) beside the array
and its control block below them. The right channel, 2.4 um wide, holds the sense-enable chain
and SAE driver at the dummy line's far end, the SLP spine from the header's buffer to the columns'
SLP stripe and the array header, the VDD spine, and the clamp's devices beside the top of the
array, each diode in its own NWell. Substrate and well ties are spread over every block
(latchup_tie_distance, own script, on the flat macro).

Signal pins are Metal4 at the bottom edge, each centred on a 0.48 um Metal4 track of the kit's
technology LEF: the controls under the decoder strip and the header, D[i] and Q[i] under column i.
VDD and VSS are Metal5 stripes across the whole width (two VDD, three VSS); TopMetal1 and
TopMetal2 are free for the chip's grid. The datasheet's pin table gives every position.

### Area

The plan's table, redone from the drawn blocks. The array's share is its 256 bitcells, 1502 um2,
26 % of the macro.

| Part | Planned (um2) | Drawn (um2) |
|---|---|---|
| 16 columns, 57.6 x 49.28 um | 2840 | 2838.5 |
| decoder strip beside the array (18.0 x 27.48 um) | 600 | 494.6 |
| control block below it (18.0 x 39.45 um) | 300 | 710.1 |
| 16 data registers, 57.6 x 14.65 um | 830 | 843.8 |
| dummy wordline row, 57.6 x 3.0 um | 100 | 172.8 |
| header row, 78.0 x 5.42 um (HP, buffer, 3 pF decap) | 450 (with the clamp) | 422.8 |
| right channel, 2.4 x 66.93 um (SAE chain and driver, spines, clamp) | | 160.6 |
| VDDA bus strip, 78.0 x 1.4 um | | 109.2 |
| pin strip, 78.0 x 1.3 um | | 101.4 |
| total | 5120 (aim at most 5500) | 5853.9 |

The macro misses the aim of 5500 um2 by 354 um2 (6.4 %). The decoder needed a fifth tile column
(its 61 gate tiles and seven 11.95 um flops), and the strips that the plan had not counted (pin
jogs, the VDDA bus, the right channel) add 371 um2. The miss stands in `signoff/pending`.

### Budgets

Extraction is capacitance only, so the two budgets that hang on resistance rest on hand estimates
from the drawn widths and the kit's figures (Magic's extraction rules for the kit: 88 mohm a square
on Metal2 to Metal5 and 9 ohm a via at the typical corner, 103 mohm and 20 ohm at the high one). An
RC extraction of the flat macro (Magic, about 25,500 resistors) was tried for a read at ss_cold
and at ff_hot, but ngspice did not finish either read within signoff's 30 minutes, so no
simulated figure stands beside the estimates.

- Wordline, far end against near end, at most 50 ps at ss_cold. A WL is a Metal3 line 0.30 um
  wide across the 16 columns (57.6 um, 192 squares, 20 ohm at the high corner) with 32 access
  gates. Its load is 38 fF of wire (2.4 fF a column) and about 9 fF of gate, so the line's own
  distributed delay is R C / 2 = 0.5 ps, and the poly stub to each gate (about 33 ohm in an RC
  extraction of one column) adds far less. The far end follows the near end within about 1 ps,
  and the WL's rise time is its driver's.
- Supply drop from the header to the farthest column, at most 10 mV. The largest current a
  column draws in a read is 0.26 mA, at ff_hot with its Q rising (a copy of the short read with a
  current sensor in two columns' VDDP, build/runs/ir_ff, blocks extracted; the header then gives
  2.1 mA in all). Column 15 is the farthest from HP, 37 um along the header's VDDP bus (Metal3,
  2.0 um wide). If all 10 columns right of HP draw their peak at once, the bus drops
  2.6 mA x 1.7 ohm / 2 = 2.2 mV, plus 0.6 mV in the 4 um between HP and them. Then, for column 15
  alone at 0.26 mA: the bus-to-track Via3 (4 cuts, 5 ohm) 1.3 mV, its Metal4 VDDP track (0.38 um
  wide, 24 um up to the sense amplifier, 6.4 ohm) 1.7 mV, and the one Via3 onto the sense
  amplifier's lower VDDP stripe (20 ohm, with about 0.2 mA through it) 4.0 mV. In all 9.8 mV at
  the high corner's resistances and 6.3 mV at the typical ones; the Metal3 VDDP stripes that join
  the 16 columns' tracks share the last via's current with the neighbouring column and leave
  some margin beyond that.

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

| Corner | t_clk_wl | t_wl_sae | t_sae_q | Model access | Short read, extracted | Error | Ramp (header, VDDP, bitlines) | Model wake-up | Retention voltage | Model sleep leakage |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.848 ns | 0.264 ns | 0.433 ns | 1.544 ns | 1.613 ns | 4.26 % | 2.16 ns | 21.54 ns | 702 mV | 2.9 nA |
| ss_cold | 1.370 ns | 0.460 ns | 0.742 ns | 2.573 ns | 2.697 ns | 4.59 % | 2.74 ns | 22.57 ns | 567 mV | 0.04 nA |
| ff_hot | 0.595 ns | 0.180 ns | 0.286 ns | 1.061 ns | 1.103 ns | 3.77 % | 1.86 ns | 21.06 ns | 661 mV | 251.9 nA |
| sf_cold | 1.052 ns | 0.351 ns | 0.563 ns | 1.966 ns | 2.058 ns | 4.45 % | 2.23 ns | 21.97 ns | 635 mV | 0.3 nA |
| fs_hot | 1.106 ns | 0.333 ns | 0.543 ns | 1.982 ns | 2.085 ns | 4.95 % | 2.88 ns | 21.98 ns | 388 mV | 63.3 nA |

Figures of the model bench in the CI run of commit 4f7ab97 (`build/signoff/damrow/spec/model/C/`).
The model reads 4 to 5 % short at every corner; most of it is the wordline-to-SAE stage, 0.46 ns in
the block run against 0.52 ns in the whole macro at ss_cold, whose VDDP droops under 16 columns.
Beside the transistors: wake-up at ss_cold is 22.57 ns in the model and 22.69 ns in the wake bench;
sleep leakage at ff_hot is 251.9 nA in the model and 206.2 nA in the sleep bench, because the model
holds VDDP at ground for HP's off-current (20.4 nA) and its array sits at a retention voltage of
661 mV against the sleep bench's 691 mV. The model wakes in time at every corner: its ramp is at
most 2.88 ns against the 10 ns half period.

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
| `tests/faults/wl_driver_off_stripe.patch` (`signoff/macro.toml`) | the Metal3 line of word line 5's driver stops 0.6 um short of the decoder's right edge | LVS | WL5 of the decoder no longer reaches the columns' WL5 stripe; the flat macro fails LVS and passes DRC (checked by hand in a copy with the patch applied, `signoff run signoff/macro.toml --only drc,lvs`) |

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
make test        # the Tcl tests: search, butterfly, readers, combination, model, decks, controller, own rules, LEF reader
```

`make layout` draws every block (Magic, one script a block in `layout/`) and assembles the macro
into `build/layout/damrow.gds` with its LEF abstract `build/layout/damrow.lef`, `make signoff`
runs the three sign-offs, `make runtimes` prints the CPU time of each bench and corner of the last
sign-off, `make flow` takes the controller through OpenROAD, `make crossings` the crossing runs and
`make pin_timing` the pin setup and hold search, both outside CI, `make sizing` the searches, and
`make plots` the datasheet plots and the pictures of the column and the macro. The plots need
gnuplot, which `make gnuplot` (called by `make plots`) installs from Debian as gnuplot-nox where it
is missing, and KLayout's Python module in the interpreter that `PYTHON_EXE` names.
`tclsh doc/pin_table.tcl` prints the datasheet's pin table from the LEF.

signoff is a required tool: the project judges its figures with it and writes no checks of its
own for what it checks, and only a run whose last line is SIGNOFF PASS is signed off. Beside it,
`layout/own_rules.tcl` measures two of the kit's rules (LU.b and the wide-metal spacing) as the
specification asks, and its figures are rows of `signoff/column.toml` (on the column) and of
`signoff/macro.toml` (on the flat macro).

There are three configurations:

| Configuration | Kind | Blocks | What it signs off |
|---|---|---|---|
| `signoff/damrow.toml` | models | the six drawn leaf blocks, each extracted alone, and the gates and bitcell as schematic | every locked row of the specification, the project rows, three planted faults |
| `signoff/column.toml` | analog | the six drawn leaf blocks, each with its layout | DRC and LVS of each block, the column's read access, the own rules on the column, the column's layout fault |
| `signoff/macro.toml` | analog | damrow, flat | DRC, LVS and extraction of the whole macro, its LEF, read access on the flat macro, the own rules on the macro, the periphery's layout fault |

CI_TEXT

## Documents

- `doc/design_review.rst`: the review findings and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: the crossing runs beyond the five corners, with each figure and its run.
- `doc/damrow.png`, `doc/column.png`: the drawn macro and the drawn column.
- `doc/attempts/`: the recorded attempts at a row that is not met yet, each with its run, its
  change and its figure.
- `doc/device_leakage.rst`: off-current of the sg13_lv devices against W and L.
- `doc/bitcell_front.png`, `doc/sense_amp_front.png`, `doc/butterfly.png`: the fronts and the read
  and hold butterflies at fs_hot.
- `doc/datasheet.rst`: pins, timing, the characteristics with the view and run of each figure.
- `doc/pin_timing.rst`: pin setup and hold at ss_cold and ff_hot (`make pin_timing`).
- `doc/sleep_wake.rst`, `doc/sleep_leakage.png`, `doc/wake.png`: sleep leakage against temperature
  at 1.32 V and the wake-up waveform at ss_cold (`make macro_plots`), from the netlists of commit
  4f7ab97, before the periphery was drawn.
- `doc/read_access.png`: read access at each corner, blocks extracted, flat extracted macro and
  model.
