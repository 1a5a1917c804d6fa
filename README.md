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

Each figure is from the schematic (junction areas and estimated wire loads) and names the run that
made it. Runs named `signoff run` are the whole sign-off of RESULTS_RUN; the others are single
benches of `signoff sim signoff/damrow.toml BENCH --corner CORNER` on the same netlists.

RESULTS_TABLE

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
(doc/failures.rst). The macro choice is the least leakage within 2 ns of predicted access, then the
least energy: bitcell row 1 with sense amplifier row 13.

| Figure | Predicted by `sizing/macro.tcl` | Transistors |
|---|---|---|
PREDICTION_TABLE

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
`signoff run` on every configuration in `signoff/`. CI_TIME

## Documents

- `doc/design_review.rst`: the review findings and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/device_leakage.rst`: off-current of the sg13_lv devices against W and L.
- `doc/bitcell_front.png`, `doc/sense_amp_front.png`, `doc/butterfly.png`: the fronts and the read
  and hold butterflies at fs_hot.
