Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it. Each
finding below was accepted, the plan was changed as stated, and no limit of the specification was
eased. The last column names the bench, row or test that covers the case now. A row that is not met
yet stands in ``signoff/pending`` with its figure.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The sense enable was timed at one corner only and the replica skipped the WL gate. At
       sf_cold the inverter chain is faster while the cell current is not, so a split set at
       ss_cold falls below six offset sigmas.
     - high
     - The read gate is the replica NAND3 itself, followed by a copy of the WL driver and a dummy
       WL with the real wire and gate load, then the inverters. The offset budget (45 mV, from
       the SA front and the offset bench over the corners) is held by two project rows at every
       corner.
     - ``offset_sigma`` (offset bench, 30 samples) and ``split_six_sigma`` (read bench, on the
       extracted column), every corner
   * - O2
     - Latches that open at the falling edge let new data onto the bitlines of the word still
       being written.
     - high
     - Rising-edge registers for CE, WE, A and D. The WL clock follows register clock-to-Q and
       the predecode through a replica.
     - function bench: back-to-back complementary writes to words 3 and 12, read back
   * - O3
     - SAE fired in write and idle cycles, so Q changed outside reads.
     - high
     - The replica NAND3 takes WEQB, so SAE fires in reads only. Q is held by the SR latch.
     - function bench: Q checked in a write cycle (edge 7) and an idle cycle (edge 8)
   * - O4
     - A hold time of 0.2 ns does not let kit flops launch the inputs.
     - medium
     - Every input passes through a copy of the clock buffer before its register. The benches
       launch CE, WE, A and D from flops on the bench clock: sg13g2_dfrbp_1 at first, now
       event-driven flops behind kit buffers, which change the pins no later than the kit flops
       did (0.15 to 0.20 ns after CLK against 0.15 to 0.39 ns at tt, ss_cold and ff_hot, from
       copies of the read deck run outside CI to 60 ns with each kind of flop).
     - function and read benches at every corner, pins launched by flops on the bench clock
   * - O5
     - The flow bench printed figures under names that the locked rows do not use.
     - medium
     - ``flow/run.sh`` prints route_violations and the four slack figures by those names.
     - the controller_route and four slack rows (flow bench)

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The clamp's drop grows with the subthreshold slope, so VDDA is lowest hot and at low
       supply, not at ss_cold.
     - high
     - The two-diode clamp is sized for hold at fs_hot (VDDA about 0.40 V there).
     - ``hold_margin_fs_hot`` (project row, 30 samples), function bench at fs_hot
   * - L2
     - A short sleep never reaches the settled state at the cold corners, and a plain operating
       point leaves the cells metastable.
     - high
     - The function, sleep and wake benches start from a DC solution with SLEEP high, the
       controller in its asleep state and the low node of each of the 256 cells held at ground
       for the operating point (plain nodesets were dropped by gmin stepping). At the cold
       corners that solution needs a 1 Tohm shunt on every node (Design failures). Each of the
       three benches prints VDDA of that state into its log.
     - function, sleep and wake benches
   * - L3
     - A ready handshake lost the access launched at the entry edge and cost a cycle at wake.
     - high
     - Fixed latencies with no handshake: wl_en low at j+3/2, sleep high at j+2, first access
       launched at k.
     - controller Icarus test, function bench (read launched at j served, write launched at j+1
       dropped), ctrl_bench (every access against the event table, 4000 seeded cycles)
   * - L4
     - A controller on a lower supply than VDD leaves the always-on buffer half on.
     - medium
     - SLEEP, PRE and WL_EN swing to VDD. The benches feed the controller's kit buffers from their
       own source at the same voltage.
     - sleep bench
   * - L5
     - WL_EN rising while the input registers held power-up garbage sent a runt WL and write
       pulse into a retained word.
     - high
     - WL_EN low clears the CE and WE registers.
     - function bench: CE and WE held high with a write to word 5 through the wake, word 5 read
       back unchanged
   * - R1
     - A one-cycle sleep request raised PRE during an access that had to be served, and a
       two-cycle request left the table asking for wl_en both low and high.
     - high
     - PRE is raised only while wl_en is low. A low sample at j+1 cancels the entry, and one at
       j+2 follows the wake row at once.
     - controller Icarus test (both request lengths), function bench (a one-cycle request at
       edge 6 and a two-cycle request at edges 21 and 22)

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Near-minimum cells were expected to leak about 2.6 nA each at ff_hot, 660 nA for the
       array.
     - high
     - The off-current was measured first (Off-current of the sg13_lv devices). The bitcell front
       holds 0.8 nA per cell at the ff_hot retention voltage as a constraint. HP has a long
       channel (0.26 um), which leaks less per micron than a minimum one.
     - ``sleep_leakage`` row, the bitcell front, ``ioff`` bench
   * - B2
     - The cold settled state takes about 1 ms of simulated time.
     - high
     - As L2, and every .tran sets tmax.
     - as L2
   * - B3
     - The clamp's drop moves the opposite way from the plan's premise.
     - high
     - As L1. The bitcell front takes its leakage at the ff_hot retention voltage of the hold
       bench (0.66 V).
     - as L1
   * - B4
     - A cell that just clears mean minus three sigma on the search's seeds has even odds of
       missing on sign-off's seeds.
     - medium
     - The search uses seeds 1001 and 2001 up with a guard band of 0.9 sigma on both margins.
       The chosen cell was then run on sign-off's own samples before it was typed in.
     - ``read_noise_margin``, ``write_margin`` and ``hold_margin`` rows

Review of the first landing
---------------------------

A whole-macro read at ss_cold was read as waveforms and ``make function`` was run on a clean clone.
These are the cases that review raised, with what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-R1
     - CI took 1990 s against its 30-minute aim, and ``make function`` alone 23 min at tt; sixteen
       extracted columns would make every whole-macro bench slower.
     - high
     - Where the steps went was measured first (``rusage all`` on the function bench, extracted
       column, gear, tmax 0.2 ns): at tt 14438 time points, 10731 accepted and 3705 rejected, and
       49424 Newton iterations, with 1329 of the 1453 s in device evaluation; ss_cold ended last
       (1485 s). 80 % of the accepted points lie in the two nanoseconds after each clock edge, and
       the other 20 % sit at the 0.2 ns ceiling in quiet phases that no measure reads. The cuts:
       the split bench folded into the read bench, which already ran those cycles (five runs
       fewer); each deck stops after the high phase of its last cycle; trapezoidal integration
       with the ceiling at 1 ns (27 to 44 % less time per bench; the function bench with a little
       damping, Design failures); the hold bench's DC sweeps at 4 mV and the KLU solver. No case of
       any pattern was dropped and reltol stays at 1e-4. Before and after, at one corner each:
       read at tt 1.3815 and 1.3815 ns, split 821.53 and 821.78 mV (split folded into read, the
       schematic column with its ideal loads); read at tt 1.4964 and 1.4958 ns, split 406.19 and
       404.07 mV; function at tt 0 and 0 errors, VDDA 699.225 and 699.225 mV; sleep at ff_hot
       206.186 and 206.186 nA; wake at ss_cold 22.476 and 22.472 ns; supply at tt 70.51 and
       70.98 uA (trapezoidal and 1 ns); hold margin at fs_hot 112.47 mV at 1 mV steps and
       112.34 mV at 4 mV. ``.ci/run`` runs the two configurations side by side.

       Second cut, after a clean-clone CI of 2196 s: the 22 kit flops that launched the pins
       (748 of the 4022 transistors, 19 % of the time of the function bench's first 120 ns at tt,
       from ``rusage all`` on copies of that deck run outside CI with and without them)
       became event-driven flops behind kit buffers, with 22 sg13g2_inv_1 on the clock for their
       clock pins; and the whole macro's sign-off got one and a half slots a core, since its
       sleep run, started in row order behind 360 mismatch samples, had ended the run nearly
       alone. Before (that CI) and after (``signoff sim signoff/damrow.toml B --corner C``):
       read at sf_cold 2.0525 and 2.0625 ns, split 607.8 and 607.7 mV; function at ff_hot 0 and
       0 errors; sleep at ff_hot 206.186 and 206.186 nA, read back 0 and 0 bits; wake at ss_cold
       22.669 and 22.686 ns; supply at tt 70.98 and 71.00 uA. The function run at ff_hot alone
       took 13.8 min.
     - ``.ci/run`` prints its own time and the CPU time of each bench and corner; the README
       records both. CI took 2196 s on a clean clone of e4c5576 after the first cut, and 1558 s
       on a clean clone of 25a6003 after the second
   * - L-R2
     - ``rtl/`` held two d_cosim wrappers whose initial blocks force the controller's state, one
       of them into sleep: bench harness, not product RTL.
     - medium
     - The wrappers are ``benches/damrow_ctrl_cosim.sv`` and ``benches/damrow_ctrl_cosim_asleep.sv``;
       ``rtl/`` holds the controller alone.
     - ``make cosim`` builds them from ``benches/``; every whole-macro bench runs them
   * - L-R3
     - The column's bitline wire loads were ideal capacitors, which LVS refuses and extraction
       replaces.
     - high
     - ``cells/column.sp`` holds no capacitor; the bitline load comes from the extraction of the
       drawn column (9.4 fF on BL, of which 3.4 fF to ground).
     - LVS of ``signoff/column.toml``; every whole-macro bench on the extracted column
   * - L-R4
     - The data register of each column sat inside the write driver, so the drawn column would
       have held 34 devices that belong beside it.
     - medium
     - ``cells/data_register.sp`` holds the two delay inverters and the flop, unchanged, as a
       schematic block beside each column. Read access at tt went from 1.3816 to 1.3815 ns and the
       split stayed 821.53 mV (read and split benches at tt, schematic column with its ideal
       bitline loads, before and after the move).
     - LVS of the column; function bench (writes through the register)

Whole-macro layout review
-------------------------

The plan for drawing the rest of the macro was reviewed before the work started, and the review of
the last landing raised four repairs (R1 to R4). These are the cases, with what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A flat damrow listed in ``signoff/damrow.toml`` hides the column from the read bench, so the
       locked rows about ``column`` would fail with no cell to judge.
     - high
     - ``signoff/damrow.toml`` and ``signoff/column.toml`` list the drawn leaf blocks (column,
       data_register, decoder, se_delay, header, clamp), each with its own layout, and never
       damrow; the decks include ``cells/damrow.sp``. Only ``signoff/macro.toml`` lists damrow,
       flat.
     - every row of ``signoff/damrow.toml`` and ``signoff/column.toml`` judged on its cells in
       the CI run of commit 05eafcd, and every one met except supply_current, which stands in
       ``signoff/pending``
   * - M2
     - CI does not fit 30 minutes once the flat macro's runs and the extracted periphery are added.
     - high
     - One function run at tt and one read at ss_cold were timed on the drawn netlists first
       (11.7 and 4.0 min, against 10.4 and 3.9 min with the periphery schematic), and two cuts
       keep every row: the read bench of ``signoff/column.toml`` and of ``signoff/macro.toml`` is
       the short read (word 1, then word 2 with every bit toggling) that the model bench already
       holds against the model. At ss_cold on the flat macro it gave 3.303 ns against 3.312 ns
       for the whole read bench, in 1.9 min against 4.4 min. ``signoff/damrow.toml`` keeps the
       whole read bench, which also measures the bitline split.
     - README, Commands: CI time and the CPU time of each bench and corner, from the CI run of
       commit 05eafcd
   * - M3
     - The hold test moved CE and WE in one direction only; a rising CE or WE takes the fast edge
       of the input delay pair, so a read could become a write of D.
     - high
     - Both stages of every input's delay pair have the same weak size and length (0.35 um for
       CE, 0.4 um for WE, A and D), so both edges are held back alike. The pin timing bench moves
       every pin rising and falling, for setup and for hold, in four decks (CE, WE, A, D), and the
       eight searches run on the flat extracted macro.
     - ``make pin_timing`` at ss_cold and ff_hot (Pin setup and hold): hold at most -0.124 ns and
       setup at most 0.421 ns for every pin and both edges (commit 3623ac3)
   * - M4
     - A drawn cell that does not match one subcircuit device for device fails LVS at every
       corner (the read gate in the decoder's cell, the header and clamp 60 um apart in one
       subcircuit).
     - high
     - The read gate stays in the sense-enable delay's cell. ``cells/sleep_header.sp`` is split
       into ``cells/header.sp`` and ``cells/clamp.sp``, and each drawn cell is one subcircuit.
     - LVS of each of the six blocks in ``signoff/column.toml`` and of the flat macro in
       ``signoff/macro.toml``
   * - M5
     - The area table did not close, and the data register's area was a guess.
     - medium
     - One data register was drawn first (3.6 x 14.65 um, against 13 um planned), and the table
       was redone from the drawn blocks.
     - README, Layout: area table from ``layout/floorplan.tcl`` and the drawn macro, 78.0 x 75.05 um
   * - R1
     - The pin hold of A and D was -0.009 and -0.003 ns at ss_cold, because the delay pair held
       back only a falling input.
     - high
     - As M3.
     - As M3
   * - R2
     - The read and wake crossings were run on old netlists.
     - medium
     - ``make crossings`` runs read and wake again on the flat extracted macro (``char/macro.toml``).
     - Crossings, with the runs named
   * - R3
     - The datasheet and README described the periphery as schematic with estimated wire loads.
     - medium
     - Every whole-macro figure names its view: the extracted blocks (``signoff/damrow.toml``,
       ``signoff/column.toml``) or the flat extracted macro (``signoff/macro.toml``).
     - README and datasheet tables
   * - R4
     - The README and Design failures said that the schematic bitcells have no junction area.
     - low
     - Corrected: the kit computes the junctions from w and ng. The drawn column's bitline
       junctions are nearly the kit's estimate (1.08 against 1.03 um2 a bitline), and what it adds
       is 9.4 fF of bitline wire (Design failures, "The dummy wordline did not track the drawn
       wordline").
     - ``signoff extract signoff/column.toml column`` and ngspice's ``show`` on a lone device

Model and controller
--------------------

Cases met while the model, the controller's benches and its flow were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A reset pulse shorter than a clock phase while asleep: asserted 7 ns into a high phase and
       released 2 ns later, it lets PRE fall at the next falling edge, 3 ns after the headers
       turned on. Where the headers, VDDP and the bitlines need longer than that, the first
       access reads or writes on low bitlines.
     - medium
     - The datasheet asks that reset be held low across a rising edge of CLK, which leaves at
       least half a period before PRE falls; the wake ramp is 1.9 to 2.9 ns over the five corners
       (model bench, CI run of commit 4f7ab97). The
       controller is unchanged.
     - ctrl_bench holds every reset over one to three rising edges; the model marks an access
       after such a short precharge as unknown
   * - C2
     - The model's sense-enable-to-Q stage from schematic amplifiers read 14 % short of the
       extracted macro at ss_cold.
     - high
     - The stage is taken from one drawn column with its own bitcells, as the slower of the two
       Q edges (Design failures).
     - model_access row at the five corners
   * - C3
     - Synthesis could merge the AND of the rising-edge and falling-edge flops that makes pre
       into other logic, and a glitch on pre would start a precharge in an access.
     - medium
     - ``flow/keep.tcl`` keeps the pre and wl_en nets, and ``flow/time.tcl`` stops unless pre is
       one two-input gate fed by the two flops in the routed design.
     - flow bench
   * - C4
     - Q after a wake: the first model held Q low from the wake to the first read, but in the
       wake bench at ss_cold the SR latches come up high with VDDP (Q0 and Q1 rise about 3 ns
       after edge k), so the model and ctrl_bench promised a Q that the macro does not give.
     - low
     - The model makes Q unknown from a wake out of sleep (or a reset in sleep) to the next
       read, and ctrl_bench compares Q again only after that read. The datasheet states it.
     - ctrl_bench (0 failures), wake bench (first read valid at 22.7 ns)
   * - C5
     - The pin hold of A and D is only a few ps negative (-0.003 ns for D and -0.009 ns for A at
       ss_cold): the long first inverter of each input's delay pair holds back a falling input
       past the register clock, but a rising input reaches the flop 6 to 110 ps before it. The
       decoder's and data register's comments claimed otherwise.
     - medium
     - No circuit change: the claim of at most 0 ns hold is met, and the launching flops'
       clock-to-output delay (0.15 ns or more) covers clock skew below that. The comments now
       state it, and the datasheet gives the figures. A late falling or early rising CE or WE
       was not run.
     - ``make pin_timing`` at ss_cold and ff_hot (Pin setup and hold)

