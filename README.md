# damrow

damrow is a 256-bit 6T SRAM hard macro (16 words of 16 bits) for a duty-cycled microcontroller on
IHP SG13G2, built from the 1.2 V sg13_lv devices alone. A word is one row, so every one of the 16
columns has its own precharge, write driver and sense amplifier. In sleep a PMOS header cuts the
periphery off and a diode-stack clamp holds the array at a retention voltage, and the macro wakes
within two cycles of its 50 MHz clock. The bitcell and the sense amplifier were sized by a
hierarchical multi-objective search with NSGA-II, written in Tcl.

Every block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the
device. Nothing is drawn yet: every figure below is from the schematic, with junction areas and
estimated wire loads.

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
| write driver and data register | `cells/write_driver.sp` |
| sense amplifier, SR latch, Q driver, sleep pull-down | `cells/sense_amp.sp` |
| column (the core to be drawn) | `cells/column.sp` |
| decoder, clock buffer, input registers, WL drivers and clamps | `cells/decoder.sp` |
| sense-enable delay | `cells/se_delay.sp` |
| sleep header, decap and retention clamp | `cells/sleep_header.sp` |
| gates (inv, nand2, nand3, nor2, dff) | `cells/*.sp` |
| top level | `cells/damrow.sp` |
| controller (sleep, wake, precharge and WL enable) | `rtl/damrow_ctrl.sv` |

## Results

Every figure is from the schematic, with junction areas and estimated wire loads, and names the
single bench run that made it (`signoff sim`, on the netlists of this commit). A row over several
corners gives its worst corner. The whole sign-off (`signoff run`) repeats each of them at every
corner of its row.

| Row | Limit | Figure | Corner | Run (`signoff sim signoff/damrow.toml ...`) |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | tt | `function --corner tt` |
| function | 0 bits | 0 bits at each of the five corners | all | `function --corner C` for each corner |
| read_access | at most 5 ns | 2.28 ns (1.38 ns at tt), the column not yet extracted | ss_cold | `read --corner ss_cold` |
| read_access_stretch | at most 3.5 ns | 2.28 ns | ss_cold | as above |
| read_noise_margin, mean - 3 sigma | at least 100 mV | 119.9 mV, worst of five corners (127.8 at fs_hot) | ff_hot | `butterfly --corner C --samples 30` |
| write_margin, mean - 3 sigma | at least 200 mV | 247.5 mV, worst of five corners (253.3 at sf_cold) | ss_cold | `write_trip --corner C --samples 30` |
| hold_margin, mean - 3 sigma | at least 50 mV | 119.2 mV (236.8 at ff_hot) | ss_cold | `hold --corner C --samples 30` |
| sleep_leakage | at most 300 nA | 206.5 nA | ff_hot | `sleep --corner ff_hot` |
| sleep_readback | 0 bits | 0 bits | ff_hot | as above |
| sleep_leakage_stretch | at most 120 nA | 206.5 nA, not met | ff_hot | as above |
| wake_up | at most 30 ns | 22.3 ns | ss_cold | `wake --corner ss_cold` |
| supply_current | at most 80 uA | 58.3 uA | tt | `supply --corner tt` |
| model_access | at most 15 % | not built | | |
| controller_bench, controller_reset, controller_route and the four slack rows | | not built | | |
| offset_sigma (project row) | at most 45 mV | 41.4 mV, worst of five corners (tt 37.0) | ff_hot | `offset --corner C --samples 30` |
| split_six_sigma (project row) | at least 270 mV | 667.8 mV, worst of five corners | sf_cold | `split --corner C` |
| hold_margin_fs_hot (project row) | at least 50 mV | 112.5 mV | fs_hot | `hold --corner fs_hot --samples 30` |

Only a run whose last line is SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN, and
every open item, with its reason, stands in `signoff/pending`. The column is not drawn yet, so read
access is held on the schematic column, and the model, the controller's own benches and its flow
are still to come.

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
| Access time at ss_cold | 1.49 ns | 2.28 ns (read bench) |
| Energy per access at tt | 1.30 pJ | 1.40 pJ (58.3 uA x 1.2 V / 50 MHz, supply bench, alternating reads and writes) |
| Sleep leakage at ff_hot | 267 nA (cells at 0.93 nA with bitlines at ground, plus 30 nA of periphery) | 206.5 nA (sleep bench, bitlines floating) |

The access prediction took 0.80 ns from the clock pin to the wordline, an estimate made before the
decoder was built. On transistors the wordline rises 1.23 ns after the clock at ss_cold (read bench), and the
sense enable waits longer than six offset budgets need (the split is 668 mV at sf_cold, where
270 mV would do), which together make up most of the difference.

## Commands

On a fresh machine with the image's tools (ngspice 45, Icarus Verilog 13, the IHP kit under
PDK_ROOT and signoff), two commands do all the set-up:

```
make function    # builds the netlists and the controller, then the whole-macro function bench at tt
make test        # the Tcl tests of the search, butterfly, reader, combination and controller
```

`make signoff` runs the whole sign-off, `make sizing` the searches and `make plots` the datasheet
plots. signoff is a required tool: the project judges its figures with it and writes no checks of
its own for what it checks. CI (`.ci/run`) builds everything from source, runs `make test`, then
`signoff run` on every configuration in `signoff/`. On a clean clone with an empty HOME it took
1990 s (33 min) on this machine's 8 cores, and its verdict was SIGNOFF OPEN with only the items of
`signoff/pending` open. Its figures equal those of the table above, each row at its worst corner.

## Documents

- `doc/design_review.rst`: the review findings and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/device_leakage.rst`: off-current of the sg13_lv devices against W and L.
- `doc/bitcell_front.png`, `doc/sense_amp_front.png`, `doc/butterfly.png`: the fronts and the read
  and hold butterflies at fs_hot.
