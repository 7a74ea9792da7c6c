=====================================
Maavr trimmed voltage reference
=====================================

1 Design
========

Maavr gives a reference near 0.449 V from the difference between the
gate-source voltages of a standard nfet_01v8 diode (M2) and the kit's native
nfet_03v3_nvt (M1), both in weak inversion and carrying the same current. The
native device works as a source follower whose gate sits on node a, the gate
of M2, and whose body is at VSS. The difference of the two thresholds falls
with temperature, and the logarithmic bias term, set by the current and the
width ratio of M1 and M2, rises with it. The length and width of M2 were
chosen so that the two slopes cancel at the centre trim code (section 6).

A beta multiplier with a res_high_po degeneration resistor sets the current
near 95 nA at tt. Long-channel PMOS mirrors feed M2 and the cascode bias, and
M3, a copy of the beta multiplier's NMOS diode, sinks the follower's current
from VREF. A native cascode holds the drain of M1 about 0.25 V above VREF.

The native width is trimmed by a 6-bit code. A fixed base of 17 units of
50 um by 0.9 um is always on, and segments of 1, 2, 4, 8, 16 and 33 units are
switched in. Each segment's gate is connected to node a through a
transmission gate, or held at VSS, so no segment current passes through a
switch. VREF rises with the code, by 1.5 mV at code 0 and 0.3 mV at code 62.

2 Pins
======

The macro's pins are listed in the following table.

============  =========  ====================================================
Pin           Direction  Function
============  =========  ====================================================
VDD, VSS      supply     Always-on rail, 1.4 V to 1.8 V
VREF          output     Reference, into at most 2 pF
VTRIM         input      Trim target, forced by the tester during trim only
CLK           input      Trim clock, 50 kHz
RST_N         input      Power-on reset, active low, asynchronous
TRIM_START    input      Starts one search, sampled on a rising CLK edge
TRIM_DONE     output     Search finished
CODE[5:0]     output     Code to program into fuses
CODE_IN[5:0]  input      Fused code
CODE_LOAD     input      Loads CODE_IN on its rising edge, without CLK
============  =========  ====================================================

3 Blocks
========

The macro contains the blocks in the following table.

==========  =================================================================
Block       Contents
==========  =================================================================
maavr_bias  Beta-multiplier NMOS pair (K = 8), eight res_high_po legs of
            0.35 um by 90 um, start-up device nfet_01v8 2/10 um
maavr_core  PMOS mirror bank, M2 (3 x 800/1.5 um), M3, native follower
            array, native cascode and its bias, segment switches
maavr_cmp   Two-stage comparator, pfet_01v8_lvt pair of 40/4.5 um, local
            bias chain from one copy of the core's PMOS diode
maavr_trim  Successive-approximation search and fused-code register
            (SystemVerilog)
==========  =================================================================

4 Operation
===========

At power-up RST_N is held low by the chip's power-on reset. It clears the
search state and cmp_en and sets the code to 20, with or without CLK. In
mission mode the chip strobes CODE_LOAD once to take the fused code from
CODE_IN. CLK is not needed for either.

The search starts on the rising CLK edge that sees TRIM_START high. That edge
enables the comparator and sets the trial code 100000. Every trial code is
held for one edge and decided on the next. Switching a segment gate onto
node a draws charge that node a needs about 20 us to recover at ss, 0 C, and
the first trial also waits out the kick of up to 48 mV that enabling the
comparator puts on VREF. Each decision keeps the trial bit if VTRIM is above
VREF and clears it otherwise, and sets the next lower bit. After the sixth
decision the comparator is disabled and TRIM_DONE is asserted, twelve clocks
after the start edge.

5 Tester procedure
==================

The part is trimmed in one insertion at 1.6 V and 27 C, as follows.

1. Power VDD at 1.6 V with a ramp of 10 us or longer. The chip's power-on
   reset holds RST_N low during the ramp.
2. Force VTRIM at 0.449 V through the tester's own source (the benches use
   10 kOhm).
3. Run CLK at 50 kHz and wait 500 us (25 clocks) after the supply settles, so
   that a slow part has started before the first decision.
4. Drive TRIM_START high for one clock period around a rising CLK edge.
5. Give thirteen more clocks and wait for TRIM_DONE.
6. Read CODE[5:0]. A code of 0 or 63 means the target lay outside the trim
   range, and the part is rejected.
7. Program CODE into the fuses and release VTRIM.

6 Output level and temperature coefficient
==========================================

The output level at which the temperature coefficient is smallest is fixed by
the two thresholds' slopes. It was found by ``make level-sweep``, which runs
the core at tt and code 20 from 0 C to 70 C with the M2 fingers resized. The
result of that run on the schematic is given below.

=====  =====  ============  ===========
L2 um  W2 um  VREF at 25 C  Box tempco
=====  =====  ============  ===========
1.0    3600   0.4375 V      20.0 ppm/C
1.5    2000   0.4542 V      42.6 ppm/C
1.5    2400   0.4488 V      18.0 ppm/C
1.5    2800   0.4441 V      32.7 ppm/C
2.0    2400   0.4513 V      21.4 ppm/C
=====  =====  ============  ===========

M2 was set to 1.5 um by 2400 um, whose zero-slope level of 0.449 V lies
closest to 0.45 V. The output over temperature at code 20 and the output
against the code are shown below. Both plots are written by ``make plots``
(scripts/plot_curves.py) from the schematic at tt, 1.6 V, without mismatch.

.. image:: vref_temperature.png

.. image:: vref_code.png

The larger step at the 31-to-32 carry comes from the extra unit in the
33-unit segment.

7 Output error before and after trim
====================================

Before trim the code is 20. The untrimmed output at 27 C in the dac bench
(schematic, 20 mismatch samples at each corner) is given below, against the
target of 0.449 V.

=======  ===============  ===============
Corner   VREF at code 20  Error
=======  ===============  ===============
tt       0.4476 V to      -0.31% to
         0.4498 V         +0.18%
ss_cold  0.4362 V to      -2.85% to
         0.4385 V         -2.34%
ff_hot   0.4595 V to      +2.34% to
         0.4616 V         +2.81%
=======  ===============  ===============

After trim the error is the row trim_error of the system bench, given with
the other results in the README.

8 Crossings
===========

Each block's shortest bench was run once outside CI at crossings of the
specification's ranges, with ``signoff sim`` on the schematic and 20
mismatch samples where the row has them. The worst figures are given below.

====================  ===============================  =========================
Bench                 Crossing                         Worst figures
====================  ===============================  =========================
dac                   ff, 70 C, 1.4 V                  step 1.59 mV, smallest
                                                       step 0.28 mV, cover 7.5 mV
dac                   ss, 0 C, 1.4 V                   step 1.38 mV, smallest
                                                       step 0.21 mV, cover 4.8 mV
dac                   ss, 70 C, 1.8 V                  step 1.63 mV, smallest
                                                       step 0.28 mV, cover 8.5 mV
startup               ff, 70 C, 1.4 V                  settle 32.8 us, bias
                                                       118.6 nA
startup               ss, 70 C, 1.8 V                  settle 35.8 us, start-up
                                                       device 0.034 nA
cmp                   ff, 70 C, 1.4 V                  resolve 4.6 us, tail
                                                       margin 495 mV
cmp                   ss, 70 C, 1.4 V                  resolve 7.6 us
cmp                   ss, 0 C, 1.4 V, code 0 and 63    tail margin 265 mV
====================  ===============================  =========================

The crossing of passives against transistors (low resistors with ss devices,
high resistors with ff devices) has not been run yet, because no corner of
the configuration pairs them.
