Pin setup and hold
==================

CE, WE and A[3:0] are taken by flops on the decoder's copy of the clock, and D[15:0] by one flop
under each column on the clock line CKR. Each input reaches its flop through two weak inverters
of the same size (wn 0.15 um, wp 0.2 um, with l 0.35 um for CE and 0.4 um for WE, A and D), so an
edge of either direction passes one slow pull-up and one slow pull-down and arrives after the
flop's clock. CE's pair is shorter because a late CE changes whether an access happens at all. The macro claims a setup of at
most 0.5 ns and a hold of at most -0.05 ns at the pins for every input, rising and falling, so
that flops on the same clock can launch the inputs with a little skew between their clock and CLK.
We measured both at the slow and the fast corner of the specification, ss_cold and ff_hot, on the
flat extracted macro.

Bench
-----

``benches/pin_timing.tcl`` types out one deck for each pin group under ``build/pin_timing/``
(``ce.sp``, ``we.sp``, ``a.sp``, ``d.sp``). Each is the whole macro as ``signoff/macro.toml``
simulates it: drawn and extracted flat (``char/macro.toml`` lists it with the specification's
corners, so the runs stay out of CI), with the controller in d_cosim, the kit clock buffer with
the 22 flop clock pins as its load, and the Q loads.

Every pin is driven by a kit buffer (sg13g2_buf_1) from a source with 100 ps edges, as the
benches' flops drive theirs. A pin changes at the falling edge of CLK before the rising edge that
takes it, far from both windows, except the moved group in its test cycle. The moved group holds
the wrong value until its edge (setup) or takes it at its edge (hold), and all bits of a group
move together. Offsets are measured in the run, between the 50 % points of CLK and of the group's
first pin (CE, WE, A0, D0):

- Setup is the time from the pin's edge to the CLK edge.
- Hold is the time from the CLK edge to the pin's edge, so a negative hold lets the pin change
  before the clock edge.

Each group is moved both ways for setup and for hold. A test is named after the direction of the
group's first pin; in the second test of each kind every pin of the group moves the other way, so
each pin is moved rising and falling.

The run starts from a stored state in which word r holds r in each of its four nibbles (word 4
holds 4444, word 11 holds BBBB). Every word then differs from every other, so a read of any wrong
word shows. Cycle n is taken at the n-th rising edge of CLK, 10 + 20n ns into the run, after a
reset that ends at 5 ns.

====== ============= ============================= ================================ =============
Deck   Test          Access                        Moved group and its wrong value  Checked
====== ============= ============================= ================================ =============
ce     ce_setup_rise cycle 2, read word 4          CE low before the edge           cycle 2, 4444
ce     ce_hold_fall  cycle 4, read word 4          CE low after the edge            cycle 4, 4444
ce     ce_setup_fall cycle 5, idle, A = 7          CE high before the edge          cycle 5, 4444
ce     ce_hold_rise  cycle 7, idle, A = 8          CE high after the edge           cycle 7, BBBB
we     we_setup_rise cycle 2, write 8888 to word 7 WE low before the edge           cycle 3, 8888
we     we_hold_fall  cycle 4, write 7777 to word 8 WE low after the edge            cycle 5, 7777
we     we_setup_fall cycle 6, read word 9, D 6666  WE high before the edge          cycle 7, 9999
we     we_hold_rise  cycle 8, read word 6, D 9999  WE high after the edge           cycle 9, 6666
a      a_setup_rise  cycle 2, read word 1          A = 14 before the edge           cycle 2, 1111
a      a_hold_rise   cycle 3, read word 2          A = 13 after the edge            cycle 3, 2222
a      a_setup_fall  cycle 4, read word 14         A = 1 before the edge            cycle 4, EEEE
a      a_hold_fall   cycle 5, read word 13         A = 2 after the edge             cycle 5, DDDD
d      d_setup_fall  cycle 2, write 6666 to word 9 D = 9999 before the edge         cycle 3, 6666
d      d_hold_fall   cycle 4, write 9999 to word 6 D = 6666 after the edge          cycle 5, 9999
d      d_setup_rise  cycle 6, write 9999 to word 5 D = 6666 before the edge         cycle 7, 9999
d      d_hold_rise   cycle 8, write 6666 to word 10 D = 9999 after the edge         cycle 9, 6666
====== ============= ============================= ================================ =============

The cycles between the tests are reads that leave Q at another word, so an access that never
happens shows, and a read (cycle 6 of the CE deck) stands between the two idle tests, so that an
access wrongly made in the first cannot show as a failure of the second. An idle cycle whose CE is taken high would read word 7 or 8, and a read whose WE is
taken high would write D into its word, which the read after it shows. A test passes when all 16
Q bits hold the expected word 0.5 ns before the falling edge of the checked cycle, as in the
function bench. An access that passes only because it finished late in the cycle is counted as a
pass, so these figures bound the capture window of the flops, not a push-out of the access time.

Search
------

``char/pin_timing.tcl CORNER GROUP`` searches the four offsets of one deck together, one run a
step, each test moving its own offset. The first run puts every test at its passing end (setup
0.80 ns, hold 0.48 ns), the second at its failing end (setup -0.48 ns, hold -0.80 ns), and six
halvings of the 1.28 ns between them follow, so the last passing and the first failing offset
end 20 ps apart. A test that fails at its passing end, or passes at its failing end, moves that
end by 1.28 ns, at most twice, and the search stops with an error if that is not enough. A test
that has finished sits at its passing offset in later runs. A run that fails, prints no figure or
finds no crossing stops the search. ``make pin_timing`` types out the decks, runs the eight
searches (two corners, four groups) at once, one ngspice run each, and prints the table below. A
search that is stopped resumes from the runs already made (the offsets of each run are stored
beside it as ``runN.offsets``).

Results
-------

Commit 3623ac3, ``make pin_timing`` (the table is ``tclsh char/pin_timing.tcl --table ss_cold
ff_hot``). Pass is the last passing offset at the pin and Fail the first failing one, each with
its run under ``build/pin_timing/CORNER/GROUP/``:

======= ============= ===== ========= ========= ========= =========
Corner  Test          Kind  Pass (ns) Fail (ns) Pass run  Fail run
======= ============= ===== ========= ========= ========= =========
ss_cold ce_setup_rise setup 0.339     0.320     run7      run6
ss_cold ce_hold_fall  hold  -0.124    -0.143    run5      run7
ss_cold ce_setup_fall setup 0.280     0.261     run5      run7
ss_cold ce_hold_rise  hold  -0.319    -0.340    run6      run7
ss_cold we_setup_rise setup 0.368     0.348     run7      run6
ss_cold we_hold_fall  hold  -0.145    -0.164    run5      run7
ss_cold we_setup_fall setup 0.164     0.145     run7      run5
ss_cold we_hold_rise  hold  -0.347    -0.367    run6      run7
ss_cold a_setup_rise  setup 0.365     0.344     run7      run6
ss_cold a_hold_rise   hold  -0.187    -0.206    run6      run7
ss_cold a_setup_fall  setup 0.421     0.400     run6      run7
ss_cold a_hold_fall   hold  -0.142    -0.162    run5      run7
ss_cold d_setup_fall  setup 0.340     0.321     run6      run7
ss_cold d_hold_fall   hold  -0.141    -0.161    run5      run7
ss_cold d_setup_rise  setup 0.343     0.324     run6      run7
ss_cold d_hold_rise   hold  -0.145    -0.164    run5      run7
ff_hot  ce_setup_rise setup 0.226     0.206     run6      run7
ff_hot  ce_hold_fall  hold  -0.127    -0.147    run7      run6
ff_hot  ce_setup_fall setup 0.247     0.227     run7      run6
ff_hot  ce_hold_rise  hold  -0.206    -0.226    run7      run6
ff_hot  we_setup_rise setup 0.279     0.259     run5      run7
ff_hot  we_hold_fall  hold  -0.158    -0.179    run6      run7
ff_hot  we_setup_fall setup 0.199     0.178     run2      run7
ff_hot  we_hold_rise  hold  -0.259    -0.279    run7      run5
ff_hot  a_setup_rise  setup 0.277     0.257     run5      run7
ff_hot  a_hold_rise   hold  -0.178    -0.198    run7      run2
ff_hot  a_setup_fall  setup 0.297     0.277     run7      run5
ff_hot  a_hold_fall   hold  -0.158    -0.177    run6      run7
ff_hot  d_setup_fall  setup 0.257     0.237     run7      run6
ff_hot  d_hold_fall   hold  -0.177    -0.196    run7      run2
ff_hot  d_setup_rise  setup 0.257     0.237     run7      run6
ff_hot  d_hold_rise   hold  -0.177    -0.197    run7      run2
======= ============= ===== ========= ========= ========= =========

Every pin meets both claims at both corners, rising and falling. The latest setup is 0.421 ns
(A falling at ss_cold) against 0.5 ns, and the latest hold -0.124 ns (CE falling at ss_cold, and
-0.127 ns for the same test at ff_hot) against -0.05 ns, so each claim holds with at least 0.07 ns
to spare.
