Pin setup and hold
==================

CE, WE and A[3:0] are taken by flops on the decoder's copy of the clock, and D[15:0] by one flop
beside each column on the clock line CKR. Each input reaches its flop through two inverters, the
first of them long and weak, which are meant to make the data arrive after the flop's clock at
every corner and so keep the hold time at the pins negative. The design claims a setup of at most
0.5 ns and a hold of at most 0 ns for every input at every corner. We measured both at the slow
and the fast corner of the specification, ss_cold and ff_hot.

Bench
-----

``benches/pin_timing.tcl`` types out ``build/pin_timing/pin_timing.sp``. It is the whole macro as
the whole-macro benches simulate it: the periphery as schematic with its wire loads, the 16
columns extracted from ``build/layout/column.gds`` by signoff, the controller in d_cosim, the kit
clock buffer with the 22 flop clock pins as its load, and the Q loads. ``char/macro.toml`` holds
the blocks of ``signoff/damrow.toml`` and the specification's corners, so the runs stay out of CI.

Every pin is driven by a kit buffer (sg13g2_buf_1) from a source with 100 ps edges, as the
benches' flops drive theirs. A pin changes at the falling edge of CLK before the rising edge that
takes it, far from both windows, except the moved group in its test cycle. The moved group holds
the wrong value until its edge (setup) or takes it at its edge (hold), and all bits of a group
move together. Offsets are measured in the run, between the 50 % points of CLK and of the group's
first pin (CE, WE, A0, D0):

- Setup is the time from the pin's edge to the CLK edge.
- Hold is the time from the CLK edge to the pin's edge, so a negative hold lets the pin change
  before the clock edge.

The run starts from a stored state in which word r holds r in each of its four nibbles (word 4
holds 4444, word 11 holds BBBB). Every word then differs from every other, so a read of any wrong
word shows, and words r and 15 - r are complements at every bit. Each test has its own words, so
that a failing test leaves the words of the others alone. Cycle n is taken at the n-th rising edge
of CLK, 10 + 20n ns into the run, after a reset that ends at 5 ns.

======= ========== ================================ =============================== ==============
Cycle   Test       Access                           Moved group and its wrong value  Checked
======= ========== ================================ =============================== ==============
1                  read word 11                                                     
2       CE setup   read word 4                      CE low                           cycle 2, 4444
3                  read word 11                                                     
4       CE hold    read word 4                      CE low                           cycle 4, 4444
5       WE setup   write 8888 to word 7             WE low                           cycle 6, 8888
6                  read word 7                                                      
7       WE hold    write 7777 to word 8             WE low                           cycle 8, 7777
8                  read word 8                                                      
9       D setup    write 6666 to word 9             D = 9999, the old word           cycle 10, 6666
10                 read word 9                                                      
11      D hold     write 9999 to word 6             D = 6666, the old word           cycle 12, 9999
12                 read word 6                                                      
13      A setup    read word 1                      A = 14                           cycle 13, 1111
14      A hold     read word 2                      A = 13                           cycle 14, 2222
======= ========== ================================ =============================== ==============

The reads in cycles 1 and 3 leave Q at BBBB, so a CE test whose access never happens fails. A test
passes when all 16 Q bits hold the expected word 0.5 ns before the falling edge of the checked
cycle, as in the function bench. A write that is lost, a read of the wrong word, an access that
does not happen, or one that happens wrongly all fail it. An access that passes only because it
finished late in the cycle is counted as a pass, so these figures bound the capture window of the
flops, not a push-out of the access time.

Search
------

``char/pin_timing.tcl CORNER`` searches the eight offsets together, one run of the bench per step,
each test moving its own offset. The first run puts every test at its passing end (setup 0.80 ns,
hold 0.48 ns), the second at its failing end (setup -0.48 ns, hold -0.80 ns), and six halvings of
the 1.28 ns between them follow, so the last passing and the first failing offset end 20 ps apart.
A test that fails at its passing end, or passes at its failing end, moves that end by 1.28 ns, at
most twice, and the search stops with an error if that is not enough. A test that has finished
sits at its passing offset in later runs. A run that fails, prints no figure or finds no crossing
stops the search. ``make pin_timing`` types out the deck, searches ss_cold and ff_hot at once, one
ngspice run each, and prints the table below. A search that is stopped resumes from the runs
already made (the offsets of each run are stored beside it as ``runN.offsets``).

Results
-------

Every offset is in ns at the pins. The first run named is the last that passed at that offset,
and the second is the first that failed beyond it, with the offset it failed at in parentheses.
Runs are ``build/pin_timing/CORNER/runN``.

======== ======== ====== ========================= ====== =========================
Pins     Corner   Setup  Runs                      Hold   Runs
======== ======== ====== ========================= ====== =========================
CE       ss_cold  0.029  run7, run5 (0.009)        -0.084 run4, run7 (-0.104)
WE       ss_cold  0.029  run7, run5 (0.009)        -0.084 run4, run7 (-0.104)
A[3:0]   ss_cold  0.110  run7, run4 (0.090)        -0.009 run5, run7 (-0.029)
D[15:0]  ss_cold  0.084  run4, run7 (0.064)        -0.003 run5, run7 (-0.023)
CE       ff_hot   0.053  run4, run7 (0.032)        -0.092 run6, run7 (-0.112)
WE       ff_hot   0.053  run4, run7 (0.032)        -0.092 run6, run7 (-0.112)
A[3:0]   ff_hot   0.113  run7, run6 (0.093)        -0.032 run7, run4 (-0.053)
D[15:0]  ff_hot   0.112  run7, run6 (0.091)        -0.011 run6, run7 (-0.031)
======== ======== ====== ========================= ====== =========================

Every run is ``signoff sim char/macro.toml pin_timing --corner C --samples 0 -j 1 --out
build/pin_timing/C/runN`` with ``--at NAME=OFFSET`` for each of the eight tests, on the cells,
layout and controller of commit d8b5ad4.
``build/pin_timing/C/history.txt`` lists each run's offsets, the offsets measured at the pins and
the bits read wrong. Each search took eight runs, with no bracket moved. A run took 8 to 9 minutes
at ff_hot and 9 to 10 at ss_cold, beside other jobs on the machine.

Every input meets the claim at both corners in the directions tested: setup is at most 0.113 ns
against 0.5 ns, and hold is negative. The hold of A and D is only just negative, though. At ss_cold
D passes 3 ps before the edge and fails 23 ps before it, and A passes at 9 ps and fails at 29 ps.
The macro leaves no hold margin of its own, so the clock-to-output delay of the flops that launch
these pins must cover the skew between their clock and the macro's CLK pin. The benches' flops
change the pins 0.15 to 0.20 ns after CLK.

Where the window sits
---------------------

To see why the hold of A and D is so close to zero, run0 of each corner was copied and run by hand
with measures of the register clocks and of the nodes between each delay pair and its flop (the
folders ``build/pin_timing/probe.ss_cold`` and ``build/pin_timing/probe.ff_hot``, each ``ngspice
-b run.sp`` beside the run's ``.spiceinit``). Times in ps from the 50 % point of the pin to the
50 % point of the node:

=============================================== ========== ==========
Path                                            ss_cold    ff_hot
=============================================== ========== ==========
CLK to the decoder register clock               255        112
CLK to CKR, the data register clock             271        122
CE, WE or A rising to the flop input            145 to 167 89 to 106
D rising to the flop input                      167        105
CE or WE falling to the flop input              283 to 291 184 to 190
D falling to the flop input                     298        197
=============================================== ========== ==========

The shorter delay of A rising (145 ps and 89 ps) is that of the A hold test, whose pin changes
0.39 ns after CLK, while the periphery draws the current of the access.

The delay pair is slow only for a falling input, where the weak PMOS of its long first stage pulls
up. A rising input reaches its flop 88 to 110 ps (ss_cold) or 6 to 23 ps (ff_hot) before the
register clock does, so the pair does not keep the data later than the clock at every corner, as
``cells/decoder.sp`` and ``cells/data_register.sp`` intend. The hold that remains negative is the
flop's own. CE and WE fall in their hold tests, so their hold of -0.084 ns profits from the slow
edge, while A and D change in both directions and their rising bits set the hold.

Not covered
-----------

The CE and WE tests move each pin in one direction only, rising for setup and falling for hold.
Two cases were not run: CE or WE falling too late before the edge, and CE or WE rising too soon
after it. Either turns an idle cycle into an access, or a read into a write. A rising CE or WE
takes the fast edge of the delay pair, so its hold should be close to that of A and D (about
-0.01 ns at ss_cold). A spurious write is the worst outcome of a hold failure, so these tests
should be added before the hold claim is made for CE and WE.

