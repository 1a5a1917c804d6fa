damrow datasheet
================

damrow is a 256-bit static RAM of 16 words of 16 bits, built from 6T cells and the 1.2 V sg13_lv
devices of IHP SG13G2. It is a synchronous macro with one access a cycle, started at the rising
edge of CLK. In sleep the periphery is powered down and the array is held at a clamped retention
voltage. A small controller (``rtl/damrow_ctrl.sv``) outside the macro sequences sleep and wake.

The whole macro is drawn in Magic: 16 columns (16 bitcells, precharge and equalize, the write
driver's stacks and the sense amplifier each), a data register under each column, the decoder
strip with its control block, the sense-enable delay with its dummy wordline, the periphery
header with its decap, and the clamp with the array header. Whole-macro figures name their view:
the blocks extracted one at a time and connected by ``cells/damrow.sp`` (blocks, the benches of
``signoff/damrow.toml`` and ``signoff/column.toml``), or the whole macro extracted flat with the
wiring between its blocks (flat, ``signoff/macro.toml``). Extraction is capacitance only. Figures
of the bitcell, sense amplifier and clamp alone are from the schematic. The table marks which.

The views for an integrator are the GDS and the LEF abstract (``make layout`` writes
``build/layout/damrow.gds`` and ``build/layout/damrow.lef``), the SPICE netlist in ``cells/``
(``cells/damrow.sp`` at the top), the real-number model ``model/damrow.sv`` and this datasheet.

Pins
----

=========== ========= ===========================================================================
Pin         Direction Function
=========== ========= ===========================================================================
VDD, VSS    supply    1.08 V to 1.32 V always-on supply, and ground
CLK         input     50 MHz, 50 % duty. High is the access phase, low the precharge phase
CE, WE      input     access and write enables, registered at the rising edge
A[3:0]      input     word address, registered at the rising edge
D[15:0]     input     write data, registered at the rising edge
Q[15:0]     output    read data, held through write and idle cycles, low in sleep
SLEEP       input     high turns both headers off and leaves the array at the clamp voltage
PRE         input     high forces the bitline precharge on
WL_EN       input     low holds every wordline low and clears the CE and WE registers
=========== ========= ===========================================================================

SLEEP, PRE and WL_EN swing to VDD. Every registered input passes a pair of weak inverters before
its flop, which holds it back past the flop's clock, so that flops on the same clock edge can
launch it. The benches launch CE, WE, A and D
from event-driven flops on the bench clock, each behind a kit buffer (sg13g2_buf_1), which change
the pins 0.15 to 0.20 ns after CLK at tt, ss_cold and ff_hot, no later than sg13g2_dfrbp_1 flops
(0.15 to 0.39 ns). These edges come from copies of the read deck run outside CI to 60 ns at those
three corners, once with each kind of flop (the read decks of commits a600e1c and 25a6003, on the
extracted-column netlist of an earlier local sign-off run); the copies are not kept.

Setup and hold at the pins, found by ``make pin_timing`` (outside CI) on the flat extracted
macro, each input moved rising and falling until the access failed, 20 ps resolution. Setup is
the time from the pin's edge to the CLK edge, hold from the CLK edge to the pin's edge, both
between 50 % points. Each figure is the worst of the pin group's two directions (Pin setup and
hold gives every test and its runs):

========= ============= ============= ============= =============
Pins      Setup,        Hold,         Setup,        Hold,
          ss_cold (ns)  ss_cold (ns)  ff_hot (ns)   ff_hot (ns)
========= ============= ============= ============= =============
CE        0.339         -0.124        0.247         -0.127
WE        0.368         -0.145        0.279         -0.158
A[3:0]    0.421         -0.142        0.297         -0.158
D[15:0]   0.343         -0.141        0.257         -0.177
========= ============= ============= ============= =============

Each is the last passing offset of its search, so the true bound lies within 20 ps on the
failing side. The searches ran on the layout and netlists of commit 3623ac3, which the later
commits keep.

The macro claims a setup of at most 0.5 ns and a hold of at most -0.05 ns at every pin, rising and
falling, at every corner; the two corners above are where the window sits latest and earliest.

Pin positions, from the LEF abstract (``tclsh doc/pin_table.tcl``, which prints this table from
``build/layout/damrow.lef``). Signal pins are Metal4 at the bottom edge, each centred on a
0.48 um track of the kit's technology LEF; VDD and VSS are Metal5 stripes across the whole width.

========= ======== ================ ================
Pin       Layer    x (um)           y (um)
========= ======== ================ ================
CLK       Metal4   0.36 to 0.60     0.00 to 0.50
CE        Metal4   0.84 to 1.08     0.00 to 0.95
WE        Metal4   2.76 to 3.00     0.00 to 0.50
A0        Metal4   3.72 to 3.96     0.00 to 0.95
A1        Metal4   4.20 to 4.44     0.00 to 0.50
A2        Metal4   6.12 to 6.36     0.00 to 0.50
A3        Metal4   7.56 to 7.80     0.00 to 0.50
PRE       Metal4   8.04 to 8.28     0.00 to 0.95
WL_EN     Metal4   9.96 to 10.20    0.00 to 0.50
SLEEP     Metal4   11.40 to 11.64   0.00 to 0.50
Q0        Metal4   18.12 to 18.36   0.00 to 0.95
D0        Metal4   18.60 to 18.84   0.00 to 0.50
Q1        Metal4   21.96 to 22.20   0.00 to 0.50
D1        Metal4   22.44 to 22.68   0.00 to 0.95
Q2        Metal4   25.32 to 25.56   0.00 to 0.95
D2        Metal4   25.80 to 26.04   0.00 to 0.50
Q3        Metal4   29.16 to 29.40   0.00 to 0.50
D3        Metal4   29.64 to 29.88   0.00 to 0.95
Q4        Metal4   32.52 to 32.76   0.00 to 0.95
D4        Metal4   33.00 to 33.24   0.00 to 0.50
Q5        Metal4   36.36 to 36.60   0.00 to 0.50
D5        Metal4   36.84 to 37.08   0.00 to 0.95
Q6        Metal4   39.72 to 39.96   0.00 to 0.95
D6        Metal4   40.20 to 40.44   0.00 to 0.50
Q7        Metal4   43.56 to 43.80   0.00 to 0.50
D7        Metal4   44.04 to 44.28   0.00 to 0.95
Q8        Metal4   46.92 to 47.16   0.00 to 0.95
D8        Metal4   47.40 to 47.64   0.00 to 0.50
Q9        Metal4   50.76 to 51.00   0.00 to 0.50
D9        Metal4   51.24 to 51.48   0.00 to 0.95
Q10       Metal4   54.12 to 54.36   0.00 to 0.95
D10       Metal4   54.60 to 54.84   0.00 to 0.50
Q11       Metal4   57.96 to 58.20   0.00 to 0.50
D11       Metal4   58.44 to 58.68   0.00 to 0.95
Q12       Metal4   61.32 to 61.56   0.00 to 0.95
D12       Metal4   61.80 to 62.04   0.00 to 0.50
Q13       Metal4   65.16 to 65.40   0.00 to 0.50
D13       Metal4   65.64 to 65.88   0.00 to 0.95
Q14       Metal4   68.52 to 68.76   0.00 to 0.95
D14       Metal4   69.00 to 69.24   0.00 to 0.50
Q15       Metal4   72.36 to 72.60   0.00 to 0.50
D15       Metal4   72.84 to 73.08   0.00 to 0.95
VDD       Metal5   0.00 to 78.00    1.60 to 3.60
VSS       Metal5   0.00 to 78.00    4.20 to 6.20
VSS       Metal5   0.00 to 78.00    29.37 to 31.37
VSS       Metal5   0.00 to 78.00    57.37 to 59.37
VDD       Metal5   0.00 to 78.00    71.45 to 73.45
========= ======== ================ ================

Operation
---------

At the rising edge the registers take CE, WE, A and D, and precharge is released. The wordline
clock follows once the registers and predecoders have settled. A write drives the bitlines through
the write drivers. A read fires the sense amplifiers once the sense-enable delay has passed, and
the SR latch behind each one drives Q until the next read. Wordlines, write enable and sense enable
fall at the falling edge, before precharge returns.

An access is launched by the microcontroller's flops at edge n and performed in cycle n+1:

::

                      n         n+1       n+2
   CLK           \____/~~~~\____/~~~~\____/~~~~\____
   CE, WE, A, D  ======X=========X=========X=========
   PRE_B         \____/~~~~\____/~~~~\____/~~~~\____   (inside: precharge off while high)
   WL[A]         ________________/~~\________________
   SAE, a read   _________________/~\________________
   Q, a read     ==================X=================

The wordline rises t_clk_wl after the clock edge, the sense enable t_wl_sae after the wordline,
and Q settles t_sae_q after that (at tt, 1.11, 0.22 and 0.42 ns from the model bench's block runs
on the blocks extracted; the read bench on the blocks gives 1.84 ns in all, and the flat macro
1.86 ns; all from the CI run of commit 05eafcd). A write cycle moves the bitlines through the
write drivers in the same high phase and leaves Q alone. Q holds the last word read through write and idle cycles.

The controller has fixed latencies, so the microcontroller needs no handshake:

======================= ============== ==================================================
Event                   Edge           Controller outputs
======================= ============== ==================================================
sleep_req sampled high  rising j       none; an access launched at j or before is served
                        falling j+3/2  wl_en low
                        rising j+2     sleep high
sleep_req sampled low   rising k       sleep low, and pre high while wl_en is low
                        falling k+1/2  pre low, wl_en high
first access            rising k+1     launched at k
reset                   asynchronous   sleep low, pre high, wl_en low
======================= ============== ==================================================

A request that is low again at j+1 is cancelled and wl_en stays high. A request low at j+2 wakes
at once, following the row of edge k. An access launched after j and before k is dropped, because
WL_EN low holds the CE and WE registers clear.

::

                       j         j+1       j+2                k         k+1       k+2
   CLK       ~~~~~\____/~~~~\____/~~~~\____/~~~~\____ .. _____/~~~~\____/~~~~\____/~~~~
   sleep_req _____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~ .. ______________________________
   WL_EN     ~~~~~~~~~~~~~~~~~~~~~~~~~\______________ .. __________/~~~~~~~~~~~~~~~~~~~
   SLEEP     ______________________________/~~~~~~~~~ .. ~~~~~\________________________
   PRE       ________________________________________ .. _____/~~~~\___________________
   VDDP      ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_________ .. _____/~~~~~~~~~~~~~~~~~~~~~~~~
   VDDA      ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\--------- .. -----/~~~~~~~~~~~~~~~~~~~~~~~~
   Q         ==============================\_________ .. _____XXXXXXXXXXX==============

The headers turn on at k, VDDP and the bitlines (held by PRE) come up within the half cycle, and
the first access, launched at k, is read in cycle k+1: at ss_cold Q is valid 23.2 ns after edge k
(wake bench, blocks extracted, CI run of commit 05eafcd). Q is low in sleep, but from the wake to
the first read it is unknown: the SR latches come up with VDDP in either state (Q0 and Q1 rise
3.7 and 4.0 ns after edge k in the wake run at ss_cold behind ``doc/wake.png``, flat extracted
macro, ``build/plots/wake.ss_cold``).

The controller's reset must be held low across a rising edge of CLK. A shorter pulse while asleep
can let PRE fall at the next falling edge before VDDP and the bitlines are up, and the first access
then reads or writes garbage (seen in the model, with its default tt parameters of the time, in a
scratch copy of ``benches/ctrl_bench.sv`` with a 2 ns pulse, a run that was not kept; ``benches/ctrl_bench.sv`` holds
every reset over one to three rising edges).

Characteristics
---------------

Corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C),
sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 85 C). Margins are mean minus three sigma of 30
mismatch samples. Unless the Run column says otherwise, a figure comes from ``signoff run
signoff/damrow.toml`` in the clean-clone CI run of commit 05eafcd (CI), from the bench named, and
is the worst of the corners that its row runs. The view is the netlist behind the figure: the six
drawn blocks, each extracted alone and joined by their top-level subcircuit (blocks), the whole
macro extracted flat with the wires between its blocks (flat, from ``signoff run
signoff/macro.toml``), a cell on its schematic (schematic), or the real-number model with the
parameters that the model bench's block runs gave at that corner (model).

======================================== ============ ========== ======== ========== ========= ====================
Parameter                                Limit        Value      Corner   Bench      View      Run
======================================== ============ ========== ======== ========== ========= ====================
Read access, clock edge to valid Q       5 ns max     3.12 ns    ss_cold  read       blocks    CI
Read access, clock edge to valid Q       5 ns max     3.16 ns    ss_cold  read       flat      CI
Read access, clock edge to valid Q                    2.96 ns    ss_cold  model      model     CI
Model against the blocks' short read     15 % max     4.89 %     ss_cold  model      model     CI
Read noise margin                        100 mV min   119.9 mV   ff_hot   butterfly  schematic CI
Write margin (bitline write trip)        200 mV min   247.5 mV   ss_cold  write_trip schematic CI
Hold margin at the retention voltage     50 mV min    111.3 mV   fs_hot   hold       schematic CI
Sleep leakage                            300 nA max   206.6 nA   ff_hot   sleep      blocks    CI
Sleep leakage                                         252.2 nA   ff_hot   model      model     CI
Retention voltage in sleep (VDDA)                     692 mV     ff_hot   sleep      blocks    CI
Retention voltage in sleep (VDDA)                     662 mV     ff_hot   model      schematic CI (sleep block)
Wake-up to first valid read              30 ns max    23.2 ns    ss_cold  wake       blocks    CI
Wake-up to first valid read                           23.0 ns    ss_cold  model      model     CI
Supply current, 50 MHz, reads and writes 80 uA max    92.2 uA    tt       supply     blocks    CI, not met
Sense amplifier offset sigma             45 mV max    41.4 mV    ff_hot   offset     schematic CI
Bitline split at SAE                     270 mV min   512.0 mV   sf_cold  read       blocks    CI
Function, write, sleep, wake, read back  0 errors     0          all five function   blocks    CI
Pin setup, CE WE A D                     0.5 ns max   0.421 ns   ss_cold  pin_timing flat      make pin_timing
Pin hold, CE WE A D                      -0.05 ns max -0.124 ns  ss_cold  pin_timing flat      make pin_timing
======================================== ============ ========== ======== ========== ========= ====================

The supply current misses its limit by 12.2 uA. It was met at 71.0 uA while the periphery was a
schematic with estimated wire loads, and the drawn decoder and data registers carry more wire than
was estimated; the row stands in the sign-off's pending list as not met after three recorded
attempts (README, Results). The stretch figures are 3.5 ns of access, which is met (3.16 ns on the
flat macro), and 120 nA of sleep leakage, which is not. The model's figures at each corner, and
the read access of every view at every corner, are in the README's Results and Model sections.
The model's sleep leakage is higher than the transistors' because it takes HP's off-current with
VDDP at ground (20.7 nA) where the macro's VDDP floats, and its array sits at 662 mV against
692 mV.

Controller, from the same CI run: ctrl_bench 0 failures, ctrl_reset 0 unknown outputs, and the
OpenROAD flow routed with 0 violations, setup and hold slack 5.068 and 0.262 ns at the slow corner
and 5.620 and 0.161 ns at the fast one, each with a 5 % derate.

Area
----

============== ============================ =========
Block          Size                         Area
============== ============================ =========
macro          78.00 um x 75.05 um          5853.9 um2
decoder strip  18.00 um x 66.93 um          1204.7 um2
column         3.60 um x 49.28 um           177.4 um2
data register  3.60 um x 14.65 um           52.7 um2
bitcell        3.60 um x 1.63 um            5.87 um2
============== ============================ =========

The figures are damrow.area_um2 of ``signoff run signoff/macro.toml`` and the blocks' area_um2
of ``signoff run signoff/column.toml``; the bitcell's is its pitch in ``layout/column.tcl``. The
bitcells are stepped in mirrored pairs that share the bitline and supply contacts, and the 256 of
them take 1502 um2, 26 % of the macro. The README's Layout section breaks the area down by part.

.. image:: damrow.png

The drawn macro: the decoder strip on the left (wordline drivers beside the array, the control
block below them), the 16 columns above their data registers, the dummy wordline row and the
header along the bottom, the right channel with the SAE driver, the SLP and VDD spines and the
clamp, and the VDDA bus over the column tops. The Metal5 supply stripes are hatched.

.. image:: column.png

One column, bitcells on the left, then the precharge and equalize, the write driver and the sense
amplifier with its latch, Q driver and sleep pull-down.

Plots
-----

.. image:: bitcell_front.png

The bitcell front: read noise margin at fs_hot (mean minus three sigma) against cell leakage at the
ff_hot retention voltage, coloured by read current at ss_cold.

.. image:: sense_amp_front.png

The sense amplifier front: SAE-to-Q delay at ss_cold against offset sigma at tt, coloured by energy
per decision.

.. image:: butterfly.png

Read and hold butterflies of the chosen cell at fs_hot.

.. image:: read_access.png

Read access at each corner: the blocks extracted one at a time, the flat extracted macro and the
model, from the damrow and macro sign-offs of the CI run of commit 05eafcd.

.. image:: sleep_leakage.png

Sleep leakage of the whole macro at 1.32 V against temperature, ff and tt process (Sleep leakage
and wake-up note, with its runs), on the drawn blocks extracted one at a time, from the layout
and netlists of commit 05eafcd. The run at ff, 85 C is the sign-off's ff_hot corner.

.. image:: wake.png

Wake-up at ss_cold: SLEEP, WL_EN, PRE and CLK, then VDDA and VDDP, then Q0 and Q1, which rise with
VDDP before the first read and settle on its word (Sleep leakage and wake-up note), on the flat
extracted macro of commit 05eafcd.
