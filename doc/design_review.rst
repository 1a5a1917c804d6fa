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
     - ``offset_sigma`` (offset bench, 30 samples) and ``split_six_sigma`` (split bench), every
       corner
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
       launch CE, WE, A and D from sg13g2_dfrbp_1 flops on the bench clock.
     - function and read benches at every corner, flop-driven
   * - O5
     - The flow bench printed figures under names that the locked rows do not use.
     - medium
     - The flow script is to print route_violations and the four slack figures by those names.
     - not built yet: listed in ``signoff/pending``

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
       dropped)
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
