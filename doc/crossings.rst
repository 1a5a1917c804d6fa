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

The benches are butterfly, write_trip, hold, offset, read (which now also measures the split at SAE
that the split bench measured before it was folded into the read) and wake. The read and wake
benches simulate the 16 columns extracted from the drawn column; the others are on the schematic
of their block. All runs are of the netlists of commit 0c9caad. The read and wake runs there
launched the pins from kit flops; the whole-macro benches have since launched them from
event-driven flops behind kit buffers (commit 25a6003), which moved read access by 0.5 % and
wake-up by 0.1 % at the corners where it was compared (Design review findings, case L-R1). The
crossings were not rerun with those benches.

Res and cap corners
-------------------

No netlist of the design holds a kit resistor or capacitor: every device is an sg13_lv MOSFET, and
the wire loads of the schematic periphery are ideal R and C elements, which the kit's res and cap
corner libraries do not touch. The extracted column adds wiring capacitance, also as ideal C.
The res and cap settings of a corner therefore cannot move any figure here.

Figures
-------

Nominal runs, one each (``make crossings``; the run of each figure is
``build/crossings/BENCH.CROSSING``):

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
