Crossings
=========

The five corners of the specification pair each process with one supply and one temperature. The
ranges also allow the other pairings, so each block's shortest bench was run once more, nominal,
where they cross beyond the five corners. ``make crossings`` makes these runs outside CI, through
``signoff sim signoff/damrow.toml BENCH --corner C --at ... --samples 0 --out
build/crossings/BENCH.CROSSING``, so that no corner is added to a configuration.

========================= ========== ===================================
Crossing                  Corner     Moved from it
========================= ========== ===================================
fast_hot_low              ff_hot     ``--at vdd=1.08`` (ff, 85 C, 1.08 V)
slow_hot_low              ss_cold    ``--at temp=85`` (ss, 85 C, 1.08 V)
fast_cold_high            ff_hot     ``--at temp=-40`` (ff, -40 C, 1.32 V)
slow_cold                 ss_cold    none (ss, -40 C, 1.08 V)
========================= ========== ===================================

The benches are butterfly, write_trip, hold and offset, on the schematic of their block, and read
(which also measures the split at SAE) and wake, on the whole macro. ``make crossings`` runs read
and wake twice: on the blocks of ``signoff/damrow.toml``, each drawn and extracted alone and joined
by ``cells/damrow.sp``, and on the whole macro extracted flat with the wiring between its blocks
(``signoff sim char/macro.toml BENCH ... --out build/crossings/macro/BENCH.CROSSING``, with the
decks ``benches/macro_read.sp`` and ``benches/macro_wake.sp``, the sign-off's benches on the flat
macro's node names). The read on the flat macro is the short read of ``signoff/macro.toml`` (word
1, then word 2 with every bit toggling), and on the blocks the whole read bench.

Figures of the drawn macro
--------------------------

Layout, netlists and benches of commit 3623ac3, every run nominal and one each:

==================================== ============= ============= ============== ===========
Figure                               fast_hot_low  slow_hot_low  fast_cold_high slow_cold
==================================== ============= ============= ============== ===========
read access_ns, flat macro           1.8144        3.0881        1.1833         3.1678
read access_ns, blocks               1.7893        3.0433        1.168          3.1213
read split_mv, flat macro            543.01        516.7         668.38         538.51
read split_mv, blocks                535.71        504.52        658.11         523.38
read, VDDP droop, mV, flat macro     73.4          60.8          89.4           52.1
read, VDDP droop, mV, blocks         70.6          58.1          86.1           49.6
wake wake_ns, flat macro             21.79         23.1          21.204         23.211
wake wake_ns, blocks                 21.767        22.999        21.187         23.165
wake, VDDA settled in sleep, mV,     469.2         575.5         823.8          409.3
flat macro
wake, VDDA settled in sleep, mV,     469.2         575.5         823.8          440.0
blocks
butterfly rnm_mv                     151.46        219.83        212.19         255.08
write_trip write_margin_mv           476.65        378.62        565.65         321.6
hold hold_margin_mv                  174.37        240.94        360.16         177.38
offset offset_mv                     -0.78         0.34          -0.85          -1.24
==================================== ============= ============= ============== ===========

Every figure is inside its limit: read access at most 5 ns (and the stretch 3.5 ns), the split at
least 270 mV, wake-up at most 30 ns. The flat macro reads 1.3 to 1.5 % slower than the blocks
extracted one at a time, since it also carries the wires between the blocks, and its split at SAE
is 7 to 15 mV larger. Against the flat macro of commit 2bbd3cf (below), whose input delay pairs
were l = 0.25 um and whose data registers' clock was gated, the read at slow_cold is 58 ps slower
and the wake-up 0.12 ns later. The butterfly, write_trip and offset figures are those of the
earlier netlists, as the bitcell and the sense amplifier did not change, and the nominal hold
margins moved by 0.24 mV at most since the hold bench's butterfly got a deck of its own. The slowest read, 3.17 ns at slow_cold, keeps
1.83 ns to its limit.

VDDA settled in sleep at slow_cold is 409.3 mV on the flat macro and 440.0 mV on the blocks, while
at the three other crossings the two agree within 0.1 mV. The difference was not traced; the
wake-up from it is within 0.05 ns of the blocks' figure.

Flat macro of commit 2bbd3cf
----------------------------

The same read and wake runs on the flat macro of commit 2bbd3cf, the first drawn one:

=============================== ============= ============= ============== ===========
Figure, flat extracted macro    fast_hot_low  slow_hot_low  fast_cold_high slow_cold
=============================== ============= ============= ============== ===========
read access_ns                  1.7786        3.0295        1.1606         3.1098
read split_mv                   539.48        507.58        659.86         525.79
read, WL1 after CLK, ns         1.048         1.771         0.687          1.804
read, VDDP droop, mV            72.3          60.5          87.9           52.1
wake wake_ns                    21.755        22.996        21.156         23.087
wake, VDDA settled in sleep, mV 469.2         575.5         823.8          440.0
=============================== ============= ============= ============== ===========

Beside the earlier netlists' figures below, that flat macro read 0.34 to 0.49 ns slower at the
four crossings: the drawn decoder raises the wordline later (1.80 ns after CLK at slow_cold, where
the schematic decoder with its estimated wire loads took about 1.35 ns), and the split at SAE is
smaller (526 against 655 mV at slow_cold) because the drawn dummy wordline and chain differ from
the estimate.

Res and cap corners
-------------------

No netlist of the design holds a kit resistor or capacitor: every device is an sg13_lv MOSFET, and
the extraction adds wiring capacitance as plain C elements, which the kit's res and cap corner
libraries do not touch. The res and cap settings of a corner therefore cannot move any figure
here.

Figures of the earlier netlists
-------------------------------

The netlists of commit 0c9caad, with the column drawn and the periphery schematic with estimated
wire loads. The read and wake runs there launched the pins from kit flops; the whole-macro
benches have since launched them from event-driven flops behind kit buffers (commit 25a6003),
which moved read access by 0.5 % and wake-up by 0.1 % at the corners where it was compared
(Design review findings, case L-R1). Nominal runs, one each:

=============================== ============= ============= ============== ===========
Figure                          fast_hot_low  slow_hot_low  fast_cold_high slow_cold
=============================== ============= ============= ============== ===========
butterfly rnm_mv                151.46        219.83        212.19         255.08
write_trip write_margin_mv      476.65        378.62        565.65         321.6
hold hold_margin_mv             174.13        240.98        360.1          177.4
offset offset_mv                -0.78         0.34          -0.85          -1.24
read access_ns                  1.5828        2.6247        1.0395         2.6856
read split_mv                   662.98        632.78        835.36         655.42
wake wake_ns                    21.576        22.61         21.035         22.669
wake, VDDA settled in sleep, mV 468.7         575.7         823.7          440.0
=============================== ============= ============= ============== ===========

Each is inside its limit: read access at most 5 ns (and the stretch 3.5 ns), the split at least
270 mV, wake-up at most 30 ns. The margins are nominal here; their limits bind mean minus three
sigma, so the margins were also run with 30 mismatch samples at each crossing
(``signoff sim signoff/damrow.toml BENCH --corner C --at ... --out
build/crossings/BENCH.CROSSING.samples``):

=================================== ============= ============= ============== ===========
Mean minus three sigma, mV          fast_hot_low  slow_hot_low  fast_cold_high slow_cold
=================================== ============= ============= ============== ===========
read noise margin (at least 100)    117.56        185.16        176.81         219.22
write margin (at least 200)         406.18        306.25        494.38         247.53
hold margin (at least 50)           148.24        213.06        not run        119.17
=================================== ============= ============= ============== ===========

The hold margin with samples was run at the two hot crossings, where the cells leak most; at
fast_cold_high it was not run with samples, and its nominal figure is 360 mV. slow_cold is ss_cold
itself, so its figure is the sign-off's hold_margin row at ss_cold (``signoff run
signoff/damrow.toml``).

No block stopped working or missed a limit at a crossing, so nothing was mended and no row was
added. The lowest read noise margin, 117.6 mV at fast_hot_low, is 2.3 mV under the ff_hot
corner's 119.9 mV and 17.6 mV above its limit.

The hold runs above were made with the hold bench as one deck, before its butterfly moved to a run
of its own without the array (``benches/hold.tcl``). The nominal figure is the same either way
(263.84 mV at ff_hot, ``signoff sim signoff/damrow.toml hold --corner ff_hot --samples 0``); the
sampled ones would differ, because each cell now takes its mismatch draw in the smaller deck. The
crossings were not run again.
