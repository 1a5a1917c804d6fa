damrow datasheet
================

damrow is a 256-bit static RAM of 16 words of 16 bits, built from 6T cells and the 1.2 V sg13_lv
devices of IHP SG13G2. It is a synchronous macro with one access a cycle, started at the rising
edge of CLK. In sleep the periphery is powered down and the array is held at a clamped retention
voltage. A small controller (``rtl/damrow_ctrl.sv``) outside the macro sequences sleep and wake.

The figures in this sheet are from the schematic, with junction areas and estimated wire loads.
The column is not drawn yet, so no figure is extracted.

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

SLEEP, PRE and WL_EN swing to VDD. Every input passes a copy of the clock buffer before its
register, so that flops on the same clock edge can launch it. The benches launch CE, WE, A and D
from sg13g2_dfrbp_1 flops on the bench clock. Setup and hold at the pins are not characterised
yet.

Operation
---------

At the rising edge the registers take CE, WE, A and D, and precharge is released. The wordline
clock follows once the registers and predecoders have settled. A write drives the bitlines through
the write drivers. A read fires the sense amplifiers once the sense-enable delay has passed, and
the SR latch behind each one drives Q until the next read. Wordlines, write enable and sense enable
fall at the falling edge, before precharge returns.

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
at once, following the row of edge k.

Characteristics
---------------

All figures are from the schematic, at the corners of the specification: tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V,
85 C). Margins are mean minus three sigma of 30 mismatch samples. Each figure comes from
``signoff sim signoff/damrow.toml BENCH --corner CORNER`` with the bench named, and is the worst
of the corners run.

======================================== ============ ============== ========= ============
Parameter                                Limit        Value          Corner    Bench
======================================== ============ ============== ========= ============
Read access, clock edge to valid Q       5 ns max     2.28 ns        ss_cold   read
Read noise margin                        100 mV min   119.9 mV       ff_hot    butterfly
Write margin (bitline write trip)        200 mV min   247.5 mV       ss_cold   write_trip
Hold margin at the retention voltage     50 mV min    112.5 mV       fs_hot    hold
Sleep leakage                            300 nA max   206.5 nA       ff_hot    sleep
Retention voltage in sleep (VDDA)                     691 mV         ff_hot    sleep
Wake-up to first valid read              30 ns max    22.3 ns        ss_cold   wake
Supply current, 50 MHz, reads and writes 80 uA max    58.3 uA        tt        supply
Sense amplifier offset sigma             45 mV max    41.4 mV        ff_hot    offset
Bitline split at SAE                     270 mV min   667.8 mV       sf_cold   split
Function, write, sleep, wake, read back  0 errors     0              all five  function
======================================== ============ ============== ========= ============

The stretch figures are 3.5 ns of access, which is met, and 120 nA of sleep leakage, which is not.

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
