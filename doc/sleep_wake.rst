Sleep leakage and wake-up
=========================

In sleep both headers are off, the periphery floats down towards ground and the two-diode clamp
holds the array at the retention voltage. The sleep bench measures the supply current of the
settled sleep state, then wakes the macro and reads every word back. The wake bench times the
first read after a wake. The runs below are of the layout, netlists and benches of commit
05eafcd: the sleep runs on the six drawn blocks, each extracted alone (``signoff/damrow.toml``),
and the wake run on the whole macro extracted flat (``char/macro.toml``).

Sleep leakage against temperature
---------------------------------

.. image:: sleep_leakage.png

The sleep bench at 1.32 V, with the ff and the tt process, at four temperatures. The ff run at
85 C is the ff_hot corner of the specification, and gives the sign-off figure of 206.6 nA again.

=========== ========== ============ ============== ======================================
Process     Temp (C)   Leakage (nA) VDDA (mV)      Read back, bits wrong
=========== ========== ============ ============== ======================================
ff          -40        2.85         823.8          0
ff          0          8.07         832.7          0
ff          27         22.23        809.3          0
ff          85         206.62       691.8          0
tt          -40        1.10         745.7          0
tt          0          1.84         798.1          0
tt          27         3.75         808.2          0
tt          85         36.81        747.6          0
=========== ========== ============ ============== ======================================

Every run read all 16 words back without error. From 27 C to 85 C the leakage grows 9.3 times
with the ff process and 9.8 times with the tt process, and it stays below the 300 nA limit at every
point. Note that the bench's 1 Tohm
shunt on every node (``.option rshunt=1e12``, needed for the cold operating point) draws about
0.2 nA from the macro's nodes by itself, which is a fifth of the tt figure at -40 C and under 1 %
of it from 27 C up.

Runs, one each, on the cells, layout, benches and controller of commit 05eafcd:

- ff: ``signoff sim signoff/damrow.toml sleep --corner ff_hot --at temp=T --samples 0 -j 1 --out
  build/plots/sleep.ff_hot.T``
- tt: ``signoff sim signoff/damrow.toml sleep --corner tt --at vdd=1.32 --at temp=T --samples 0 -j
  1 --out build/plots/sleep.tt_1v32.T``

Wake-up
-------

.. image:: wake.png

The wake bench at ss_cold on the flat extracted macro. sleep_req is sampled low at the rising edge
at 30 ns, so SLEEP falls and PRE rises at once. VDDP reaches 90 % of the supply 2.5 ns after SLEEP
falls. VDDA starts from the clamp's 409 mV and reaches 90 % at 39.9 ns and 98 % at 45.5 ns. WL_EN
rises and PRE falls at the falling edge at 40 ns, and the first read is taken at 50 ns. Its last
Q bit is valid 23.2 ns after the waking edge (23.21 ns, against 23.16 ns for the sign-off's wake
bench on the blocks extracted one at a time), against the limit of 30 ns.

Note that Q0 and Q1 rise with VDDP, before any read. The output latches come up in a state of their
own and hold it until the first read, so Q is low in sleep, valid after the first read, and
carries no data in between.

Run: ``signoff sim char/macro.toml wake_wave --corner ss_cold --samples 0 -j 1 --out
build/plots/wake.ss_cold``. Its deck ``build/plots/wake_wave.sp`` is ``benches/wake.sp`` with the
plotted nodes saved and written to ``wake_wave.dat`` by ``wrdata``.

``make macro_plots`` (called by ``make plots``) makes both figures through ``doc/macro_plots.tcl``
and makes again any of the nine runs that is missing, three at a time, or all of them with
``tclsh doc/macro_plots.tcl --rerun``.
