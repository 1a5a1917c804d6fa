Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and the fix.

Sense amplifier decided on its history
--------------------------------------

The first sense amplifier drove a NAND SR latch straight from its outputs. With equal bitlines it
had a systematic offset of 28 mV, and its decision was not monotonic in the split (a 20 mV split
flipped it one way, 0 and 50 mV the other). The NAND inputs load OUT and OUTB by different amounts
depending on the state the latch holds, so the previous result biased the next decision. Two equal
inverters now buffer OUT and OUTB into a NOR latch, and the reset of the inner nodes X1 and X2
clears what is left. The offset at tt without mismatch fell to 1.6 mV and the decision became
monotonic (offset bench, tt).

Write trips taken from one DC sweep of 30 cells
-----------------------------------------------

The first write-trip deck of the bitcell search swept one bitline shared by 30 mismatched cells.
Every cell flipped at the same voltage, with a sigma of 0.015 mV. When the first cell lost its
state the solver restarted from a fresh operating point, where all the other cells fell too. The
deck now ramps the bitline slowly in a transient (11 mV/ns, against a flip of about 50 ps), so each
cell flips on its own, and the sigma came out at about 20 mV.

The sleep-leakage bound per cell was not met by the search
----------------------------------------------------------

The bitcell front holds 0.8 nA per cell at the ff_hot retention voltage (0.66 V) as a constraint,
measured with the bitlines at ground. None of the 312 candidates met it. The least leakage that
met both margins with their guard band was 0.926 nA (bitcell front, row 1). The floor is set by
one minimum-length pull-down and one access device, each about 0.37 nA at ff_hot and 0.6 V, plus
the pull-up (Off-current of the sg13_lv devices). Longer NMOS leak more because of the halo
implant, and narrower ones no less. The front of the best points that meet both margins was kept
and its least-leakage point chosen. The ground bitline is a worst case: in sleep the bitline floats
a few tens of millivolts up, which cuts the access device's share several times, so the sleep row
of the whole macro decides whether the budget closes.

Cells at their metastable point in the whole-macro benches
----------------------------------------------------------

The first whole-macro runs read the same value from every column. The operating point of the
macro needs gmin stepping, which drops .nodeset, and every cell came up with q and qb both at
0.42 V. The benches now hold only the low node of each cell at ground during the operating point
(.ic). Its inverter then drives the high node to VDDA by itself, and the hold draws no current that
would move the retention voltage. The bare array of the hold bench converges without gmin
stepping, so its nodesets stand.

Sense enable far later than the split needed
--------------------------------------------

The first sense-enable chain had a long (0.5 um) pull-down in its first stage so that it would
stretch with the cell current. On the whole macro the split at SAE came out at 932 mV at tt and
736 mV at sf_cold (split bench), against the 270 mV that six offset budgets need. The bitline
discharges at about 3 V/ns, so the chain mostly added access time. The first stage is now at
minimum length. The split fell to 820 mV at tt and 666 mV at sf_cold, still well above 270 mV,
because the WL-to-SAE path of read gate, dummy WL, two inverters, NAND3 and the SAE driver already
takes 0.25 ns at tt. A shorter path needs a replica bitline, which is later work.

VDDP drooped by 150 mV in every read
------------------------------------

The first periphery header (HP, 3 um at L = 0.13 um) and 0.2 pF of rail capacitance let VDDP fall
by 120 to 150 mV about 1.5 ns after the rising edge of a read at tt, when the 16 sense amplifiers
resolve and the 16 Q drivers switch their loads. A header of 8 um with 1 pF of gate-oxide decap
still left 105 mV. HP is now 40 um at L = 0.26 um, which is stronger than the first cut and leaks
less per micron, with 3 pF of decap on VDDP, and the droop is near 70 mV at tt (the read bench
prints it). The decap collapses with VDDP in sleep, so it adds no sleep leakage.

No DC solution for the sleep state at the cold corners
------------------------------------------------------

The function, sleep and wake benches start from the DC solution of the settled sleep state. At
ss_cold the solver failed in gmin stepping, source stepping and the transient start alike, with
every node ending at NaN. Tighter pivot tolerances, a smaller abstol, the sparse solver instead of
KLU and the first-cut header all failed the same way, while the same deck converged at tt and
ff_hot and the bare array of the hold bench converged at ss_cold. At -40 C the conductances of the
collapsed periphery and the retained cells fall below what the solver resolves. The three benches
that start asleep now carry a shunt of 1 Tohm on every node (rshunt). At ss_cold it holds VDDA at
0.44 V in place of the 0.56 V that the hold bench finds with no shunt, which is the pessimistic
side for both the wake time and retention (function bench and hold bench at ss_cold).

Tap layers that this Magic turns into other devices
---------------------------------------------------

The first ties of the column were painted with the kit's ntap and ptap types. In the Magic of this
machine those types carry nBuLay and SUBCUT, so the extraction saw buried-layer and isolated
substrate regions where a plain well or substrate tie was meant, and LVS could not match the
bulk nets. Every tie is now N+ (nsd with nsc) inside an NWell or P+ (psd with psc) outside one,
which extracts as the well or substrate connection itself (``signoff run signoff/column.toml``,
LVS).

Array and periphery NWells too close
------------------------------------

The bitcells' NWell is on VDDA and the precharge's on VDDP. Drawn edge to edge, DRC reported
NW.b1: NWells on different nets need 1.8 um between them. A spacer of 1.8 um, with no devices,
now sits between the array and the precharge (the gap at the array's end in ``doc/column.png``).

Generated devices broke the Metal2 and Via1 rules
-------------------------------------------------

The kit's Magic device generator (``magic::gencell``) draws contacts with Via1 and Metal2 pads by
default. On the near-minimum bitcell and reset devices those pads broke Metal2 spacing and Via1
enclosure against the column's own Metal2 bitlines. Every device of the column is now painted by
the script, with only the contacts that its wiring needs.

A tie that crossed the cell edge
--------------------------------

The first bitcell drew its substrate tie across the supply edge that it shares with its mirror.
The tie's P+ implant is bloated past the diffusion, and in the mirrored neighbour it reached over
the N+ source of the pull-down (DRC on the pSD rules). Each cell now draws only its own half of the
tie, and the two halves meet at the edge. A lone bitcell therefore has half a tie, and is never
extracted on its own: the column is the smallest drawn unit.

A stale cell file read in place of the drawn one
------------------------------------------------

When ``layout/column.tcl`` was run a second time in the same folder, Magic read the ``bitcell.mag``
that the first run had left and reported "Failure to read entire subtree", so the array held an
old cell. The script now deletes every ``.mag`` in its folder before it draws and creates each cell
in memory, and ``make layout`` writes only ``build/layout/column.gds``.

Two sets of initial conditions voided every whole-macro run
-----------------------------------------------------------

With the column extracted, the cells' storage nodes are named ``xcell0_q`` in place of
``xcell0.q``. The first fix listed both sets in one ``.ic`` line, and ngspice warned of an initial
condition on a node that does not exist for every name of the other set. signoff fails a run on
that warning, so every whole-macro bench failed. ``benches/state.tcl`` now writes the two sets
under ``.if``/``.else`` on the parameter ``extracted_names``, which the decks set from
``column_view``: 1 for the extracted column, and 0 in a run with ``--schematic``, which passes
``--at column_view=0``.

The dummy wordline did not track the drawn wordline
---------------------------------------------------

With the column first extracted, the split at SAE fell from the schematic's 822 mV at tt (with
the ideal bitline loads) to 406 mV, and to 321 mV at ss_cold and 339 mV at sf_cold, near the
270 mV that six offset budgets need (read bench on the extracted column, ``signoff sim
signoff/column.toml read --corner C``). The waveforms at tt showed why: the extraction puts 2.4 fF
of wire on each wordline in every column, 39 fF over the 16, and WL1 took 0.24 ns to rise where
the schematic's took 0.04 ns, while the dummy wordline of the sense-enable delay still carried
only the decoder's estimate and fired SAE as early as before. The dummy now carries the same 39 fF
(``cells/se_delay.sp``). The split came back to 657 mV at ss_cold and 609 mV at sf_cold, and the
access at ss_cold went from 2.48 to 2.68 ns, inside both the limit and the stretch (same bench).

An earlier version of this note said that the schematic bitcells had no junction area. That was
wrong. With as and ad left at zero, the kit's sg13_lv subcircuit computes them from w and ng: a
lone sg13_lv_nmos of w = 0.32 um and l = 0.13 um shows as = ad = 0.109 um2 and ps = pd = 1.32 um
under ngspice's ``show``, and an access device of w = 0.19 um shows 0.0646 um2 and 1.06 um. The
extracted column (``signoff extract signoff/column.toml column``) gives each access device 0.0613
um2 and 0.76 um on its bitline side, where two mirrored cells share the contact, and 0.109 um2 and
1.38 um at the two ends of the array. Over the 16 cells a bitline carries 1.08 um2 and 13.4 um of
drawn drain against the kit's estimate of 1.03 um2 and 17.0 um, so the junctions are nearly the
same. What the drawn column adds is its wire: 9.4 fF on BL and 9.5 fF on BLB.

Trapezoidal steps collapsed in the function bench at ff_hot
-----------------------------------------------------------

To bring CI under 30 minutes the whole-macro benches moved from gear to trapezoidal integration,
with the step ceiling at 1 ns. Function at tt, read at tt, sleep at ff_hot, wake at ss_cold and
supply at tt gave the same figures within 0.7 %, but the function bench at ff_hot stopped at
70 ns, the first access after the wake, with "timestep too small" (``signoff run
signoff/damrow.toml``). Gear with a 1 ns ceiling, and trapezoidal with a 0.2 ns ceiling, both
passed that point, so the undamped trapezoidal rule rang on a step that it could not shorten
enough. The function bench now runs with ``xmu=0.45``, a small share of backward Euler, and reads
0 errors at all five corners with VDDA at tt at 699.2 mV as under gear (the same deck run outside CI
at each corner). The function bench also printed ``errors = 0`` after its measures had failed;
signoff voids such a run on the ngspice error, which is what caught it.

The rule bench gave no figures in the column's sign-off
-------------------------------------------------------

The first ``rules`` bench of ``signoff/column.toml`` read only the GDS, and signoff refused its
five figures because the command never read ``$SIGNOFF_NETLIST``, so nothing tied them to the
circuit signed off. ``layout/own_rules.tcl`` now takes that netlist as well and stops unless it
holds the layout's top cell with its devices (``signoff run signoff/column.toml``, rules rows).

CI stayed over its 30-minute aim with the extracted column
----------------------------------------------------------

After the layout issue, CI took 2196 s on a clean clone of e4c5576 (8 cores), against an aim of
30 minutes, though the whole-macro benches had already moved to trapezoidal steps. Two causes,
read from the start and end times of the run folders of a whole sign-off made on this machine
with one slot a core, and from ``rusage all`` on the function bench's
first 120 ns at tt: signoff starts runs in the order of the rows, so the sleep run (15 min) waited
behind the reads and 360 mismatch samples, started 19 minutes in and ran its last 7 minutes with
at most one other run beside it; and the 22 kit flops (sg13g2_dfrbp_1) that launched the pins in
every whole-macro bench were 748 of its 4022 transistors and 19 % of its time. The flops became
event-driven flops behind kit buffers, which change the pins no later than the kit flops did, and
the whole macro's sign-off in ``.ci/run`` got one and a half slots a core, so that its long runs
start early and the cores stay busy to the end.

The first version put the flops' clock pins on the clock as a capacitor, 22 times the Liberty's
2.8 fF. Read access at sf_cold came out 1.2 % faster (2.0284 against 2.0525 ns), past the 1 %
that the change was allowed, and the function bench at ff_hot stopped at 130 ns with "timestep
too small" (``signoff sim signoff/damrow.toml read --corner sf_cold`` and ``function --corner
ff_hot``). The kit flop's clock enters one inverter of sg13g2_inv_1's sizes, whose Miller charge a
plain capacitor lacks; with 22 sg13g2_inv_1 on the clock in its place the same read gave
2.0625 ns, 0.5 % from before, and the function bench at ff_hot read 0 errors over its 520 ns.

The model's sense-enable-to-Q stage came from schematic amplifiers
-----------------------------------------------------------------

The first timing block of the model bench fired 16 schematic sense amplifiers on a bitline split
of six offset budgets (270 mV), and the model read 2.32 ns at ss_cold against the extracted
macro's 2.70 ns, 14 % short and close to the 15 % of the model_access row. The short whole-macro
read put its edges at 1.36 ns (WL) and 1.88 ns (SAE) after CLK and its last Q bit at 2.70 ns, so
almost all of the gap was in SAE to Q: the drawn amplifier and its Q driver carry their extracted
wiring, and Q falls slower than it rises (0.74 against 0.57 ns at ss_cold in the drawn column).
The block now reads one drawn column with its own bitcells, words 1 and 2 in turn, and takes the
slower of the falling and rising Q; the other 15 columns load the wordline and SAE. The model then
reads 2.57 ns at ss_cold, 4.6 % short (``signoff sim signoff/damrow.toml model --corner ss_cold``).

Its first measure also timed the wrong wordline (WL2 where the cycle read word 1), and ngspice
stopped the measure as out of interval.

A recovered operating point failed the model bench's read
----------------------------------------------------------

The short read of the model bench stopped in our log reader at "Warning: singular matrix" on the
first operating-point try, which gmin stepping then finished. signoff runs the same deck and
accepts the same log. ``tcl/spiceread.tcl`` now forgives that warning only when "Dynamic gmin
stepping completed" follows it, and fails otherwise; ``tests/test_spiceread.tcl`` has a log of
each kind.

Icarus 13 and the model's parameter file
----------------------------------------

Icarus 13 has no associative array with a string key, and a ``case`` on a string compared
operands of different widths at run time. The model reads its parameter file with an if-else
chain and marks each parameter seen in a bit vector. In the controller bench, ``cover`` is a
SystemVerilog keyword and could not name a task, and a conditional operator between two strings
padded the shorter one with blanks.

The controller's flow stopped at the power grid
-----------------------------------------------

With a core sized from a 20 % utilisation, the controller's core was 44 um wide, and the power
grid step stopped with PDN-0185: the kit's TopMetal1 straps need about 54 um. ``flow/config.mk``
now fixes a 100 um die with a 65 um core.

The pin bench read correct writes as failures
---------------------------------------------

The first pin setup and hold bench checked every readback against the stored state that the run
started from, so a write test that wrote its word properly read as a failure. The generator now
keeps the words that its own program writes, and the expected readback follows them. The two runs
made at each corner before the fix were thrown away.

The model promised a low Q between a wake and the first read
------------------------------------------------------------

The first model held Q low from a wake until the first read, and the controller bench checked
that. The wake waveform at ss_cold (extracted columns, ``build/plots/wake.ss_cold``) showed Q0 and
Q1 rising about 3 ns after the waking edge, as the SR latches come up with VDDP in either state.
The model now makes Q unknown from a wake out of sleep, or a reset in sleep, to the next read, and
the controller bench compares Q again only after that read. Q low in sleep is still checked.

The input delay pair holds back only a falling input
----------------------------------------------------

The decoder's and data register's comments said that each input reaches its flop after the
register clock at every corner, so that the pin hold is negative with margin. The pin setup and
hold search found the hold of D at -0.003 ns and of A at -0.009 ns at ss_cold: the long first
inverter's weak PMOS delays a falling input, but a rising one reaches the flop 6 to 110 ps before
the clock, and the negative hold left is the flop's own. The claim of at most 0 ns is met, so the
circuit was kept; the comments now say what the pair does, and the datasheet gives the figures.

That circuit was changed when the periphery was drawn. A few ps of clock skew at the integrator's
flops would turn such a hold into a failure, and a rising CE or WE takes the same fast edge, so a
write could be registered in place of a read. The second inverter of each pair is now as long and
weak as the first (wn 0.15 um, wp 0.2 um, l 0.6 um), so an edge of either direction passes one
slow pull-up and one slow pull-down. In a block run of the decoder and the data registers
(schematic, 100 ps edges from kit buffers), a rising input now reaches its flop 125 ps after the
register clock at ss_cold and 139 ps after it at ff_hot, where it came 7 ps earlier than the clock
before, and a falling one 200 and 183 ps after it. Pin setup and hold gives the figures on the
drawn macro.

The drawn periphery's wire raised the supply current past its limit
--------------------------------------------------------------------

The supply bench at tt gave 71.0 uA while only the column was drawn and the periphery carried
estimated wire loads. With every block drawn and extracted it gave 92.0 uA against 80 uA
(``signoff sim signoff/damrow.toml supply --corner tt``). Current sensors on each block's supply
in a copy of the bench put 38.8 uA in the decoder, 26.4 uA in the columns, 19.0 uA in the data
registers, 4.6 uA in the sense-enable delay and 3.2 uA straight on VDD; with every block's
schematic and no wire the same bench gives 52.2 uA. The estimates had been a few fF a line, while
the drawn decoder's clock net alone carries 43.6 fF and its WLG line 28.8 fF, and each flop's
ckb node about 5 fF.

Gating the 16 data registers' clock to write cycles brought the bench to 85.3 uA, but the gate
held CKR high outside writes, so a write after a read had to turn each master round within the
low phase through the weak input delay pair. The pin search found a setup of 1.69 ns for a rising
WE at ss_cold, so the gate was taken out again. A gate that holds CKR low outside writes keeps
the masters transparent: with a latch on its enable, so that an input released at its hold limit
cannot cut a clock pulse short, it gave 85.6 uA on the netlist. Ending the rows' WL at SAE in
reads saved nothing, because at tt SAE comes when the split is already 0.67 V and the bitline is
nearly down four stages later. No cut that keeps the architecture reaches 80 uA alone, so the
row stands in ``signoff/pending`` as not met, and ``doc/attempts/supply_current-1.txt`` to
``-3.txt`` record the attempts, where the current goes and the cuts that remain.

The slow delay pairs moved the pins' setup past 0.5 ns
------------------------------------------------------

With both inverters of every input's delay pair at l = 0.6 um, the first search on the flat
extracted macro (``make pin_timing``) found every hold between -0.38 and -0.56 ns, far past the
-0.05 ns needed, but setups of 0.54 to 0.64 ns at ss_cold and up to 0.63 ns at ff_hot, against
0.5 ns. A block run of the decoder and data registers (schematic, 100 ps input edges) had put a
pair at l = 0.25 um 0.16 to 0.22 ns quicker, so both stages went to l = 0.25 um. Drawn, the
window moved about twice as far: the second search found setups of 0.12 to 0.34 ns but holds of
+0.035 and +0.039 ns for D and +0.037 ns for A at ss_cold. The two drawn searches gave the shift
per um of gate length (1.2 ns at ss_cold and 0.94 ns at ff_hot for A and D, 0.9 ns for CE), and
CE's window sat about 0.1 ns later than the others', since a late CE decides whether an access
happens at all. The pairs are now l = 0.35 um for CE and 0.4 um for WE, A and D, drawn in the rows
of the 0.6 um gate so that no tile moved (``gates::inv`` takes the longer gate's slot).

The same search showed a fault of the bench rather than the macro: CE's two idle tests sat in
adjacent cycles and both checked that Q still held the last word, so an access wrongly made in the
first also failed the second, and the hold search of a rising CE read the setup of a falling one
(a false hold of +0.24 ns). A read now stands between them.

The first drawn flop was 60 % slower than its schematic
-------------------------------------------------------

With the decoder drawn, the wordline rose 2.01 ns after CLK at ss_cold where the schematic
decoder raised it after 1.38 ns, and the read access grew from 2.66 to 3.27 ns (read bench,
``signoff sim signoff/damrow.toml read --corner ss_cold``, with and without the decoder's
layout). Probes of the run placed 0.44 ns of it in the address registers and the wordline
clock's replica flop, whose clock-to-Q went from 0.35 to 0.70 ns. The flop alone, extracted and
driven by an ideal 100 ps clock with 2 fF on Q, took 0.514 ns against 0.319 ns for its schematic.
The folded 3.6 um tile had put 5.8 fF of wire on ckb, 2.6 fF on s and 2.3 fF on sb, nodes that
the schematic had sized for one or two fF of gate load (XPCK 0.3 um, XNSF 0.2 um). The tile's
wiring was reworked (ckb, s and sb shorter and farther from their neighbours) and the devices that
drive those nodes were widened in ``cells/dff.sp``, with their reasons. The flop now takes 0.376 ns
(0.287 ns for its new schematic), the tile is still 11.95 um tall with the same pins, and the
flat macro reads in 3.161 ns at ss_cold (``signoff sim signoff/macro.toml read --corner
ss_cold``).

Tie implants that broke the buried-layer rule between columns
-------------------------------------------------------------

The sense amplifier's substrate and well ties were still painted with the kit's ptap and ntap
types, which this Magic writes with nBuLay and a substrate marker. A lone column passed DRC, but
with the 16 columns abutted the kit's deck reported NBL.b: the nBuLay of neighbouring columns'
ties lay 1.24 um apart against 1.5 um. The ties are now psd and nsd with their contacts, as the
rest of the column's, and the column passes DRC and LVS as before.

The macro's two VDD stripes were two nets
-----------------------------------------

The first assembly put one Metal5 VDD stripe over the header and one over the clamp, and nothing
joined them inside the macro. LVS of the flat macro reported the port VDD open, with the header's
and the clamp's devices on different pieces. A Metal4 spine up the right channel now joins the
lower stripe to the clamp's VDD strap.

Pin wires too close in the pin strip
------------------------------------

The column pitch is 7.5 Metal4 tracks, so half of the Q and D wires must jog by 0.08 or 0.16 um
onto the track grid at the bottom edge. The first jogs, all at the same height, left 0.08 um
between a Q jog and its neighbour's D wire (M4.b). The strip is now 1.3 um tall, and of two wires
0.48 um apart the one that jogs towards the other does so low in the strip and the other high.

Blocks that did not fit their budgets
-------------------------------------

The floor plan gave the decoder 4 pitches (14.4 um), the data register 13.0 um and the dummy
wordline row 2.6 um. Drawn, the decoder's 61 gate tiles and the seven 11.95 um flops needed a
fifth tile column, the register is 14.65 um tall (the flop alone 11.95 um) and the row needs
3.0 um for the read gate's NMOS and PMOS rows beside its Metal3 lines. The floor plan
(``layout/floorplan.tcl``) took the drawn sizes, and the macro is 78.0 x 75.05 um against the
aim of 5500 um2 (Layout, Area).

DRC and LVS failures met while the blocks were drawn
----------------------------------------------------

Each was found by the kit's KLayout deck or by netgen on the block alone, and fixed in its script.

- Vias centred on a half-grid point were moved by Magic and written without a cut, which opened
  CKR in the data register and the clock in the decoder (LVS). ``draw::via`` and the block scripts
  now snap via centres to 5 nm.
- A via pad on a gate rail overlapped clock_b's jog in the decoder: a short between clock_b and
  VSS that DRC cannot see and LVS reported. The pad was removed.
- The decoder's tile rails were joined only through the header below it, so the block alone
  failed LVS with floating rails. Metal3 lines now cross the block through every VSS and every
  VDDP strap.
- The sense-enable delay's channel devices were first drawn as poly with no active under them, so
  LVS found no transistors (Act.b, Gat.d). The gate procedure now paints its own active.
- Butted ties too small for their implant (pSD.k, Act.d), and ties wider than the source they
  are butted to, which left pSD notches and slivers (pSD.c, pSD.c1, pSD.a): ties drawn as wide as
  their source and at least 0.65 um long.
- Contacts flush with a Metal1 line end (M1.c1) and short Metal1 and Metal2 pads under the
  minimum area (M1.d, M2.d): line ends extended by 0.05 um and pads enlarged.
- One NWell tie over a 26 um row of wordline drivers failed LU.a in the kit's deck; every row
  well has a tie at each end.


The RC-extracted macro found no operating point at ss_cold
----------------------------------------------------------

The wordline and supply-drop budgets were run on an RC extraction of the flat macro (README,
Layout, Budgets). At ff_hot the cut read ran in about 10 minutes, but at ss_cold ngspice found no
operating point: gmin stepping and source stepping both failed ("Transient op failed, timestep
too small", ``build/runs/rc3_ss_cold``, first run). An earlier try of the whole short read on
such an extraction, at ss_cold and ff_hot, had not finished within signoff's time-out. The cut
read now ends after its first read (36 ns), and at ss_cold it carries a 1 Tohm shunt on every
node (``.option rshunt=1e12``), as the sleep bench does for its cold operating point; with it the
operating point converged and the run finished.
