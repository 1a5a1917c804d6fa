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

The figures come from the clean-clone CI run of commit 05eafcd (below, under Commands), whose
netlists, benches, model, controller and layout this commit keeps unchanged. Three sign-offs ran
side by side: `signoff run signoff/damrow.toml`, `signoff/column.toml` and `signoff/macro.toml`
(their tables are `build/signoff/NAME/spec/table.md`). column.toml and macro.toml gave SIGNOFF
PASS. damrow.toml gave SIGNOFF OPEN, not a sign-off: every row is met except supply_current,
92.2 uA against 80 uA, which stands in `signoff/pending` as not met after three recorded
attempts (Design failures, "The drawn periphery's wire raised the supply current past its
limit").

Each whole-macro figure names its view:

- blocks extracted: the six drawn leaf blocks (column, decoder, sense-enable delay, data register,
  header, clamp), each extracted alone from its layout (capacitance only) and joined by
  `cells/damrow.sp`, so the wires between the blocks are left out. This is the view of
  `signoff/damrow.toml` (function, read, sleep, wake, supply and the model bench) and of
  `signoff/column.toml` (its short read).
- flat macro: the whole macro extracted flat from `build/layout/damrow.gds`, with the wires
  between its blocks, in `signoff/macro.toml` (the short read).
- schematic: a cell alone on its subcircuit (the bitcell and sense amplifier benches butterfly,
  write_trip, hold and offset).

signoff's table marks the blocks-extracted figures "on the schematic" because the kit cells of
the benches (the clock buffer, the pin drivers, the inverters that stand for the microcontroller
flops' clock pins, and the Q loads) have no layout. A row over several corners gives its worst
corner.

| Row | Limit | Figure | View | Corner | Bench |
|---|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | blocks extracted | tt | function |
| function | 0 bits | 0 bits at each of the five corners | blocks extracted | all | function |
| read_access | at most 5 ns | 3.121 ns (1.836 ns at tt) | blocks extracted | ss_cold | read |
| read_access (`signoff/macro.toml`) | at most 5 ns | 3.159 ns (1.855 ns at tt) | flat macro | ss_cold | read (short) |
| read_access_stretch | at most 3.5 ns | 3.121 ns, and 3.159 ns on the flat macro | both | ss_cold | read |
| read_noise_margin, mean - 3 sigma | at least 100 mV | 119.9 mV | schematic | ff_hot | butterfly, 30 samples |
| write_margin, mean - 3 sigma | at least 200 mV | 247.5 mV | schematic | ss_cold | write_trip, 30 samples |
| hold_margin, mean - 3 sigma | at least 50 mV | 127.6 mV (235.7 mV at ff_hot) | schematic | ss_cold | hold, 30 samples |
| sleep_leakage | at most 300 nA | 206.6 nA | blocks extracted | ff_hot | sleep |
| sleep_readback | 0 bits | 0 bits | blocks extracted | ff_hot | sleep |
| sleep_leakage_stretch | at most 120 nA | 206.6 nA, not met (stretch, gates nothing) | blocks extracted | ff_hot | sleep |
| wake_up | at most 30 ns | 23.16 ns | blocks extracted | ss_cold | wake |
| supply_current | at most 80 uA | 92.2 uA, not met, in `signoff/pending` | blocks extracted | tt | supply |
| model_access | at most 15 % | 4.89 %, model against the short read on the blocks (3.5 to 4.9 % over the five corners) | model | ss_cold | model |
| controller_bench | 0 checks | 0 failed | | | ctrl_bench |
| controller_reset | 0 outputs | 0 unknown | | | ctrl_reset |
| controller_route | 0 violations | 0 | | | flow |
| controller_setup_slow, controller_hold_slow | at least 0 ns | 5.068 ns, 0.262 ns | | slow, 5 % derate | flow |
| controller_setup_fast, controller_hold_fast | at least 0 ns | 5.620 ns, 0.161 ns | | fast, 5 % derate | flow |
| offset_sigma (project row) | at most 45 mV | 41.4 mV | schematic | ff_hot | offset, 30 samples |
| split_six_sigma (project row) | at least 270 mV | 512.0 mV | blocks extracted | sf_cold | read |
| hold_margin_fs_hot (project row) | at least 50 mV | 111.3 mV | schematic | fs_hot | hold, 30 samples |
| DRC and LVS of the six blocks (`signoff/column.toml`) and of the flat macro (`signoff/macro.toml`) | clean | clean, extraction passed | drawn layout | | KLayout deck of the kit, Netgen, Magic |
| LEF (`signoff/macro.toml`) | signoff's lef check | passed | drawn layout | | `build/layout/damrow.lef` |
| latchup_tie_distance and the four wide-metal rows (project rows, on the column and on the flat macro) | 0 violations | 0 each | drawn layout | | rules (`layout/own_rules.tcl`) |
| planted faults | each caught | 5 of 5 caught (3 in `signoff/damrow.toml`, 1 in `signoff/column.toml`, 1 in `signoff/macro.toml`) | | | see Planted faults |

The design holds no feedback amplifier and no self-biased block: the clamp is a diode stack that
its own leakage biases, and the sense amplifier is a clocked latch. No stability or start-up row
applies.

Read access at each corner, clock edge to the last Q bit, in the same CI run. The extracted
column's figure is the short read of `signoff/column.toml` (word 1, then word 2 with every bit
toggling) on the blocks extracted, and the flat macro's the same short read on the macro extracted
flat. The read bench of `signoff/damrow.toml` reads more words on the same blocks, and the model
bench's short read on them is the figure that the model is held against. The model's figure is
`model_access_ns` of the model bench.

| Corner | Extracted column, short read (`column.toml`) | Blocks extracted, read (`damrow.toml`) | Blocks extracted, short read of the model bench | Flat macro, short read (`macro.toml`) | Model |
|---|---|---|---|---|---|
| tt | 1.818 ns | 1.836 ns | 1.829 ns | 1.855 ns | 1.748 ns |
| ss_cold | 3.096 ns | 3.121 ns | 3.114 ns | 3.159 ns | 2.962 ns |
| ff_hot | 1.219 ns | 1.232 ns | 1.227 ns | 1.245 ns | 1.184 ns |
| sf_cold | 2.326 ns | 2.349 ns | 2.339 ns | 2.377 ns | 2.235 ns |
| fs_hot | 2.368 ns | 2.391 ns | 2.382 ns | 2.416 ns | 2.267 ns |

The flat macro's short read is 1.4 to 2.2 % slower than the same read on the blocks extracted one
at a time, since it also carries the wires between the blocks. The column's and the model bench's
short reads are the same deck on the same blocks and differ by up to 0.7 %: the column's subcircuit is the same in both,
but the periphery reaches ngspice from signoff's netlist in one and from the deck's own includes
in the other; the cause was not traced further. `doc/read_access.png` is made from the damrow and
macro sign-offs by `doc/read_access.tcl` (`make plots`).

![Read access at each corner: blocks extracted, flat extracted macro and model](doc/read_access.png)

The drawn column (`doc/column.png`, made by `doc/plots/column.py` from `build/layout/column.gds`)
is 3.60 um x 49.28 um, 177.4 um2, and the bitcell 3.60 um x 1.63 um, 5.87 um2, stepped in mirrored
pairs that share the bitline and supply contacts (`layout/column.tcl`). The schematic bitcell
carries junctions too, since the kit's sg13_lv subcircuit computes as, ad, ps and pd from w and ng
where they are not given; what the drawn column adds is the bitline's wire, 9.4 fF a bitline, and
its drain areas differ little from the kit's estimate (1.08 against 1.03 um2 a bitline).

![The drawn column, bitcells on the left, then precharge, write driver and sense amplifier](doc/column.png)

Only a run whose last line is SIGNOFF PASS is signed off. In that CI run column.toml and
macro.toml were signed off; damrow.toml was not, because of supply_current. `signoff/pending`
also holds two figures that gate nothing: the stretch sleep leakage (206.6 nA against 120 nA)
and the macro's area against the floor plan's aim.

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

Two budgets hang on resistance, which the sign-off's extraction (capacitance only) leaves out. They
were taken from an RC extraction of the flat macro (Magic, `parasitics = "rc"`, 25,566 resistors)
in a copy of the short read cut to its first read (word 1 at the edge at 30 ns, run to 36 ns),
with the WL1 nodes at column 0 and column 15 and VDDP at HP's drain and at column 15's sense
amplifier saved. At ss_cold the operating point needed a 1 Tohm shunt on every node, as the sleep
bench uses for its cold one. These runs are outside CI (`build/scratch/rc3`, out
`build/runs/rc3_ss_cold` and `build/runs/rc3_ff_hot`, layout of commit 05eafcd):

| Budget | Limit | RC extraction, ss_cold | RC extraction, ff_hot | Hand estimate |
|---|---|---|---|---|
| WL far end after near end | at most 50 ps at ss_cold | 0.26 ps (near end 1.869 ns after CLK) | 0.27 ps | about 1 ps |
| VDDP drop from HP's drain to column 15 during the read | under 10 mV | 0.98 mV | 0.40 mV | 9.8 mV at the high corner's resistances |

The hand estimates were made from the drawn widths and Magic's extraction rules for the kit (88
mohm a square on Metal2 to Metal5 and 9 ohm a via at the typical corner, 103 mohm and 20 ohm at
the high one):

- Wordline. A WL is a Metal3 line 0.30 um wide across the 16 columns (57.6 um, 192 squares, 20
  ohm at the high corner) with 32 access gates. Its load is 38 fF of wire (2.4 fF a column) and
  about 9 fF of gate, so the line's own distributed delay is R C / 2 = 0.5 ps, and the poly stub
  to each gate (about 33 ohm in an RC extraction of one column) adds far less.
- Supply drop. The largest current a column draws in a read is 0.26 mA, at ff_hot with its Q
  rising (a copy of the short read with a current sensor in two columns' VDDP, build/runs/ir_ff,
  blocks extracted; the header then gives 2.1 mA in all). Column 15 is the farthest from HP, 37 um
  along the header's VDDP bus (Metal3, 2.0 um wide). If all 10 columns right of HP draw their peak
  at once, the bus drops 2.6 mA x 1.7 ohm / 2 = 2.2 mV, plus 0.6 mV in the 4 um between HP and
  them. Then, for column 15 alone at 0.26 mA: the bus-to-track Via3 (4 cuts, 5 ohm) 1.3 mV, its
  Metal4 VDDP track (0.38 um wide, 24 um up to the sense amplifier, 6.4 ohm) 1.7 mV, and the one
  Via3 onto the sense amplifier's lower VDDP stripe (20 ohm, with about 0.2 mA through it)
  4.0 mV.

The estimate of the drop is ten times the extraction's, since it puts every column's peak on one
path at once, through a single via, at the high corner's resistances, while the Metal3 VDDP
stripes that join the 16 columns' tracks share the current. The extraction's figure was not
checked against a second extractor. VDDP as a whole droops by 52 to 89 mV in a read (Crossings),
and nearly all of it is already there at HP's drain: in the ff_hot run HP's drain fell to
1.2447 V and column 15's supply to 1.2449 V, at the same instant.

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

- timing (`benches/model_timing.sp`): the decoder, the sense-enable delay and one column, each
  extracted from its layout as in the whole-macro benches, with the column's own bitcells for SAE
  to Q, as the slower of a falling and a rising Q. The other 15 columns are there as wordline and
  SAE loads.
- sleep (`benches/model_sleep.sp`): the header, clamp and array at their sleep operating point,
  which give the retention voltage, the array's current, HP's off-current with VDDP at ground, and
  the always-on gates.
- wake (`benches/model_wake.sp`): the header with the 16 drawn columns on VDDA and VDDP, from the
  sleep state, SLEEP falling while PRE holds the precharge on.

The block runs take the same extractions as the whole-macro benches, so the model follows the
drawing. Icarus then runs the model with those parameters (`benches/model_top.sv` times a read and
a wake), and a short read of the whole macro on the configuration's blocks is the reference
(`benches/model_read.sp`, words 1 then 2 from the stored state, every bit toggling in the second
access). model.access_error_pct is the model's read access against that read. The short read
is within 0.5 % of the read bench's access at every corner (3.114 against 3.121 ns at ss_cold):

| Corner | t_clk_wl | t_wl_sae | t_sae_q | Model access | Short read, blocks extracted | Error | Ramp (header, VDDP, bitlines) | Model wake-up | Retention voltage | Model sleep leakage |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.113 ns | 0.216 ns | 0.419 ns | 1.748 ns | 1.829 ns | 4.45 % | 2.13 ns | 21.75 ns | 702 mV | 2.9 nA |
| ss_cold | 1.855 ns | 0.394 ns | 0.713 ns | 2.962 ns | 3.114 ns | 4.89 % | 2.71 ns | 22.96 ns | 567 mV | 0.03 nA |
| ff_hot | 0.753 ns | 0.145 ns | 0.286 ns | 1.184 ns | 1.227 ns | 3.54 % | 1.81 ns | 21.18 ns | 662 mV | 252.2 nA |
| sf_cold | 1.388 ns | 0.299 ns | 0.548 ns | 2.235 ns | 2.339 ns | 4.46 % | 2.21 ns | 22.24 ns | 635 mV | 0.3 nA |
| fs_hot | 1.458 ns | 0.273 ns | 0.536 ns | 2.267 ns | 2.382 ns | 4.82 % | 2.83 ns | 22.27 ns | 388 mV | 63.3 nA |

Figures of the model bench in the CI run of commit 05eafcd (`build/signoff/damrow/spec/model/C/`).
The model reads 3.5 to 4.9 % short at every corner. With the periphery drawn, the clock-to-WL stage
is the largest (1.86 ns of 2.96 ns at ss_cold, against 1.37 ns with the schematic decoder and its
estimated wire loads). Beside the transistors: wake-up at ss_cold is 22.96 ns in the model and
23.16 ns in the wake bench; sleep leakage at ff_hot is 252.2 nA in the model and 206.6 nA in the
sleep bench, because the model holds VDDP at ground for HP's off-current (20.7 nA) and its array
sits at a retention voltage of 662 mV against the sleep bench's 692 mV. The model wakes in time at
every corner: its ramp is at most 2.83 ns against the 10 ns half period.

## Controller

| Bench | What it does | Figure |
|---|---|---|
| ctrl_bench (`benches/ctrl_bench.sv`) | The controller and the model as the macro wires them, 4000 cycles of seeded traffic (seed 7): reads and writes, sleep requests of one, two and many cycles, accesses launched at j, j+1, in sleep, at k and k+1, resets awake and asleep. A scoreboard holds every access against the event table in the datasheet, Q low in sleep, the words through every sleep, and pre and wl_en never high together | failures |
| ctrl_reset (`benches/ctrl_reset.sv`) | Eight controllers from an all-X start, reset asserted and released in either clock phase with sleep_req unknown or random, every output sampled after assertion, over the held edges and for ten cycles after release | unknown_outputs |
| flow (`flow/run.sh`) | `rtl/damrow_ctrl.sv` through the kit's stock OpenROAD flow (ihp-sg13g2, two cores) to a routed block, then setup and hold timed at the slow and at the fast corner, one corner a session, each with a 5 % derate (`set_timing_derate -early 0.95 -late 1.05`). pre, the AND of a rising-edge and a falling-edge flop, is kept as one gate (`flow/keep.tcl`) and checked in the routed design | route_violations and the four slacks |

`tclsh benches/ctrl.tcl bench` (or `reset`) and `make flow` run them outside CI.

## Planted faults

Each is a patch that signoff applies to a copy of the project, and each must make its row fail.

| Patch | Slip | Caught by | Effect |
|---|---|---|---|
| `tests/faults/bitcell_swapped_ratio.patch` | pull-down and access widths swapped in the bitcell | read_noise_margin | cell ratio below 1 |
| `tests/faults/bitcell_pullup_length.patch` | the bitcell's pull-ups at the kit's minimum length | write_margin | moves the model's sleep leakage at ff_hot from 251.9 to 423.6 nA (+68 %), with the retention voltage from 661 to 580 mV; the write margin at sf_cold falls to 154.6 mV (30 samples) |
| `tests/faults/sa_input_pair_width.patch` (`signoff/column.toml`) | one device of the drawn sense amplifier's input pair drawn wider | LVS | the layout no longer matches the schematic |
| `tests/faults/ctrl_wl_en_armed.patch` | `state == ARMED` dropped from the wl_en assignment, so wl_en falls a cycle early | controller_bench | 1189 failures: every access launched at j is dropped |
| `tests/faults/wl_driver_off_stripe.patch` (`signoff/macro.toml`) | the Metal3 line of word line 5's driver stops 0.6 um short of the decoder's right edge | LVS | WL5 of the decoder no longer reaches the columns' WL5 stripe; the flat macro fails LVS and passes DRC (checked outside CI in a copy with the patch applied, `signoff run signoff/macro.toml --only drc,lvs`) |

The effects were measured outside CI, each in a copy of the project with its patch applied: the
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
| Access time at ss_cold | 1.49 ns | 3.12 ns (read bench, blocks extracted, CI run of commit 05eafcd) |
| Energy per access at tt | 1.30 pJ | 2.21 pJ (92.2 uA x 1.2 V / 50 MHz, supply bench, alternating reads and writes, blocks extracted, same run) |
| Sleep leakage at ff_hot | 267 nA (cells at 0.93 nA with bitlines at ground, plus 30 nA of periphery) | 206.6 nA (sleep bench, bitlines floating, blocks extracted, same run) |

The access prediction took 0.80 ns from the clock pin to the wordline, an estimate made before the
decoder was built. On the drawn blocks the wordline rises 1.86 ns after the clock at ss_cold (the
model bench's timing run, blocks extracted), and the sense enable, which a dummy wordline with the
same load times, waits longer than six offset budgets need (the split is 512 mV at sf_cold, where
270 mV would do). Together these make up most of the difference. The energy prediction left out
the periphery's wire, which the drawn decoder and data registers carry (Design failures, "The
drawn periphery's wire raised the supply current past its limit").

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

CI (`.ci/run`) builds everything from source, runs `make test`, and then the three sign-offs side
by side, each ngspice run one thread in its own folder. On a clean clone of commit 05eafcd with an
empty HOME, on this machine's 8 cores, it took 1461 s (24.4 min); the last runs of the pin timing
searches (`make pin_timing`) shared the machine during that run. The CI run of commit 3623ac3 on
record, of the same netlists, benches and layout, took 1285 s. The tests gave 66 passes and the
one listed miss (nsga2_constrained_run_strict in `tests/test_nsga2.tcl`). CPU minutes of each
bench and corner in the run of commit 05eafcd (`doc/runtimes.sh`, also printed by CI), 179.6 CPU-min in all (damrow 153.7,
column 11.9, macro 14.0), where the CI run of commit 3623ac3 took 154.8:

| Configuration | Bench | Runs a corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| column | read (short) | 1 | 2.4 | 2.7 | 2.3 | 2.3 | 2.2 |
| column | rules | 1 | 0.0 | | | | |
| damrow | butterfly | 30 | 0.3 | 0.2 | 0.2 | 0.1 | 0.1 |
| damrow | ctrl_bench, ctrl_reset | 1 | 0.0 | | | | |
| damrow | flow | 1 | 0.8 | | | | |
| damrow | function | 1 | 14.7 | 15.5 | 13.8 | 15.1 | 14.3 |
| damrow | hold | 30 | | 2.2 | 2.5 | | 2.5 |
| damrow | model | 1 | 3.2 | 3.5 | 3.3 | 3.6 | 3.2 |
| damrow | offset | 30 | 1.0 | 1.1 | 1.0 | 0.9 | 1.0 |
| damrow | read | 1 | 5.1 | 5.7 | 4.7 | 5.4 | 4.6 |
| damrow | sleep | 1 | | | 11.9 | | |
| damrow | supply | 1 | 8.8 | | | | |
| damrow | wake | 1 | | 2.7 | | | |
| damrow | write_trip | 30 | 0.1 | 0.1 | 0.2 | 0.2 | 0.1 |
| macro | read (short) | 1 | 2.7 | 3.1 | 2.6 | 2.5 | 2.4 |
| macro | rules | 1 | 0.7 | | | | |

The DRC, LVS and extraction of the six blocks and of the flat macro, the LEF check and the planted
faults take under a minute each on top. The function bench at every corner is the longest run, so
damrow's sign-off sets the time. Two cuts keep CI within 30 minutes without dropping a row,
corner, sample or pattern: the read bench of `signoff/column.toml` and of `signoff/macro.toml`
is the short read (word 1, then word 2 with every bit toggling) that the model bench holds against
the model, which comes within 0.5 % of the whole read bench at every corner, and
`signoff/damrow.toml` keeps the whole read bench, which also measures the split.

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
  at 1.32 V on the drawn blocks and the wake-up waveform at ss_cold on the flat extracted macro
  (`make macro_plots`), from commit 05eafcd.
- `doc/read_access.png`: read access at each corner, blocks extracted, flat extracted macro and
  model.
