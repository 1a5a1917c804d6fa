Off-current of the sg13_lv devices
==================================

Before the bitcell was sized we measured the off-current of single sg13_lv NMOS and PMOS devices
against W and L, with the gate tied to the source and bulk, at the full supply and at 0.6 V of
drain-source voltage (about the retention voltage). The deck is ``benches/ioff.sp``, typed out by
``benches/ioff.tcl``, and the figures below come from::

    signoff sim signoff/damrow.toml ioff --corner tt
    signoff sim signoff/damrow.toml ioff --corner ff_hot

Values are in nA per device, from the kit's PSP models on the schematic.

NMOS
----

====== ====== ========== ========== ============ ============
W (um) L (um) tt 1.2 V   tt 0.6 V   ff_hot 1.32 V ff_hot 0.6 V
====== ====== ========== ========== ============ ============
0.15   0.13   0.0035     0.0024     0.526        0.367
0.15   0.15   0.0042     0.0030     0.721        0.513
0.15   0.18   0.0064     0.0047     1.194        0.876
0.15   0.26   0.0149     0.0117     2.752        2.129
0.15   0.5    0.0362     0.0304     5.542        4.592
0.3    0.13   0.0057     0.0035     0.528        0.334
0.3    0.15   0.0076     0.0049     0.788        0.506
0.3    0.18   0.0124     0.0082     1.344        0.881
0.3    0.26   0.0289     0.0202     3.011        2.055
0.3    0.5    0.0647     0.0483     5.553        4.051
1.0    0.13   0.0264     0.0155     1.879        1.100
1.0    0.15   0.0359     0.0219     2.689        1.609
1.0    0.18   0.0576     0.0361     4.287        2.618
1.0    0.26   0.1243     0.0813     8.397        5.322
1.0    0.5    0.2428     0.1689     13.119       8.864
====== ====== ========== ========== ============ ============

PMOS
----

====== ====== ========== ========== ============ ============
W (um) L (um) tt 1.2 V   tt 0.6 V   ff_hot 1.32 V ff_hot 0.6 V
====== ====== ========== ========== ============ ============
0.15   0.13   0.0023     0.0013     0.707        0.420
0.15   0.15   0.0031     0.0022     0.623        0.452
0.15   0.18   0.0033     0.0027     0.498        0.413
0.15   0.26   0.0023     0.0020     0.293        0.273
0.15   0.5    0.0009     0.0008     0.121        0.118
0.3    0.13   0.0147     0.0088     1.596        0.976
0.3    0.15   0.0100     0.0070     0.950        0.683
0.3    0.18   0.0068     0.0054     0.593        0.483
0.3    0.26   0.0037     0.0033     0.314        0.288
0.3    0.5    0.0018     0.0016     0.152        0.146
1.0    0.13   0.0463     0.0262     4.259        2.459
1.0    0.15   0.0274     0.0184     2.235        1.538
1.0    0.18   0.0172     0.0131     1.284        1.014
1.0    0.26   0.0095     0.0080     0.653        0.587
1.0    0.5    0.0051     0.0043     0.333        0.316
====== ====== ========== ========== ============ ============

What it means for the cell
--------------------------

- The NMOS leaks more as L grows (about ten times from 0.13 um to 0.5 um at ff_hot), which is the
  reverse short-channel effect of the halo implant. Every NMOS of the cell therefore stays at or
  near the minimum length.
- A narrow NMOS leaks about as much as one twice as wide (0.37 nA at 0.15 um and 0.33 nA at 0.3 um,
  ff_hot, 0.6 V), so the pull-down can be widened for read stability at almost no leakage cost.
- The PMOS follows the usual trend, and a long pull-up (0.26 um to 0.5 um) cuts its share to
  0.12 to 0.27 nA.
- A cell holds one pull-down, one pull-up and one access device off. With the bitline at ground
  the access device sees the full cell voltage, and the floor is about 0.37 + 0.37 + 0.12 =
  0.86 nA at ff_hot, above the 0.8 nA that the sleep budget allots to a cell. With the bitline a
  few tens of millivolts above the wordline, as it floats in sleep, the access device's share
  falls several times. The sleep bench of the whole macro decides the row.
- The figures are far below the plan's estimate of about 10 nA/um at ff_hot (1.9 nA/um for
  1.0/0.13 NMOS at 1.32 V), so the sleep-leakage budget is not out of reach on this evidence.
