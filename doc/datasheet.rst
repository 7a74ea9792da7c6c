=====================================
Maavr trimmed voltage reference
=====================================

1 Design
========

Maavr gives a reference near 0.447 V from the difference between the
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
switch. VREF rises with the code, by 1.4 mV at code 0 and 0.3 mV at code 62.

Every figure in this datasheet names the run that made it and whether it
comes from the schematic or from the extracted layout of maavr_core (section
10). Since the core is drawn, every bench of signoff/maavr.toml simulates its
extraction, while maavr_bias and maavr_cmp stay schematic.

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
            0.35 um by 90 um, start-up device nfet_01v8 0.42/10 um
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
2. Force VTRIM at 0.447 V through the tester's own source (the benches use
   10 kOhm).
3. Run CLK at 50 kHz and wait 500 us (25 clocks) after the supply settles, so
   that a slow part has started before the first decision.
4. Drive TRIM_START high for one clock period around a rising CLK edge.
5. Give thirteen more clocks and wait for TRIM_DONE.
6. Read CODE[5:0]. A code of 0 or 63 means that the target lay outside the
   trim range. Such a part is a trim failure and is rejected, even where its
   output after trim happens to lie within 2 % of the target (section 9).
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
closest to 0.45 V. The drawn core builds M2 and the native units from 50 um
fingers, which fall in other model bins than the schematic's 800 um and
100 um devices, and its output at code 20 and tt is 0.4467 V, 2.0 mV lower
(dac bench, extracted core). The target VTRIM was taken again from that
figure and is 0.447 V. The output over temperature at code 20 and the output
against the code are shown below. Both plots are written by ``make plots``
(scripts/plot_curves.py) from the extracted core at tt, 1.6 V, without
mismatch. At code 20 the output changes by 0.56 mV from 0 C to 70 C, a box
tempco of 17.7 ppm/C.

.. image:: vref_temperature.png

.. image:: vref_code.png

The larger step at the 31-to-32 carry comes from the extra unit in the
33-unit segment.

7 Output error before and after trim
====================================

Before trim the code is 20. The untrimmed output at 27 C in the dac bench
(extracted core, 20 mismatch samples at each corner, from the clean-clone CI
run of this landing) is given below, against the target of 0.447 V.

=======  ===============  ===============
Corner   VREF at code 20  Error
=======  ===============  ===============
tt       0.4450 V to      -0.46% to
         0.4480 V         +0.23%
ss_cold  0.4334 V to      -3.04% to
         0.4365 V         -2.34%
ff_hot   0.4569 V to      +2.22% to
         0.4599 V         +2.90%
=======  ===============  ===============

After trim the error is the row trim_error of the system bench, given with
the other results in the README. The untrimmed output at the kit's skew
corners lies outside this spread and is given in section 9.

8 Crossings
===========

Each block's shortest bench was run once outside CI at crossings of the
specification's ranges. The crossings of passives against transistors and
the kit's skew corners are held by benches/crossings.toml, which includes
signoff/maavr.toml and adds the corners in the following table.

=======  =======  =====================  ======  ===========
Corner   Process  Resistors, capacitors  Supply  Temperature
=======  =======  =====================  ======  ===========
ss_low   ss       low                    1.4 V   0 C
ff_high  ff       high                   1.8 V   70 C
sf       sf       typical                1.6 V   27 C
fs       fs       typical                1.6 V   27 C
=======  =======  =====================  ======  ===========

``make crossings`` runs benches/crossings.py, which calls ``signoff sim``
for each bench and corner and writes build/crossings/summary.txt. At ss_low
and ff_high the dac bench runs once without mismatch at the corner's own
temperature, and again with 20 mismatch samples at 27 C, where the trim rows
are judged. The startup and cmp benches run without mismatch. The figures
below come from one run of ``make crossings`` on the extracted core, with
maavr_bias and maavr_cmp from their schematics and the target at 0.447 V.

===================================  ==========  ==========
Figure                               ss_low      ff_high
===================================  ==========  ==========
VREF at code 20, own temperature     0.4382 V    0.4572 V
Largest step, own temperature        1.25 mV     1.45 mV
Smallest step, own temperature       0.27 mV     0.33 mV
Cover, own temperature               8.1 mV      9.8 mV
Largest step, 20 samples, 27 C       1.46 mV     1.45 mV
Smallest step, 20 samples, 27 C      0.221 mV    0.219 mV
Cover, 20 samples, 27 C              7.50 mV     7.71 mV
Settling after the 10 us ramp        66.8 us     29.3 us
Settling from zero current           44.3 us     20.3 us
Bias current at 2 ms                 107.8 nA    90.4 nA
Start-up device current              0.0014 nA   0.61 nA
Comparator tail margin               326 mV      1003 mV
Comparator decision at 0.1 mV        11.9 us     9.1 us
VREF kick at comparator enable       23.0 mV     28.6 mV
===================================  ==========  ==========

Every row that these benches hold was met at both crossings: trim_step,
trim_monotone and trim_range over 20 samples, and startup, startup_zero,
startup_bias and startup_device. An earlier run, with a start-up device
of 2 um width, drew 2.16 nA at ff_high and missed startup_device, so the
device was narrowed to 0.42 um (failure note 15). The system and mission
benches and the comparator's offset over 30 samples were not run at these
two crossings.

9 Skew process corners
======================

The kit's skew corners sf and fs move the thresholds of nfet_01v8 and the
native apart by about twice what ss and ff do (vth0 shifts of 27 mV and
58 mV, against 15 mV and 27 mV), so the output at a fixed code moves by
about 26 mV either way. They are not corners of the specification. The
figures below come from the same run of ``make crossings`` on the extracted
core at 1.6 V and 27 C, with typical passives, without mismatch and with
the target at 0.447 V.

=====================================  ===========  ===========
Figure                                 sf           fs
=====================================  ===========  ===========
VREF at code 20, untrimmed             0.4732 V     0.4212 V
VREF at code 0                         0.4548 V     0.4027 V
VREF at code 63                        0.4916 V     0.4397 V
Trim cover (dac.cover_mv)              -7.8 mV      -7.3 mV
Code after trim (system)               0            63
Error after trim (system)              1.73 %       1.63 %
Tempco after trim (mission)            69.0 ppm/C   85.2 ppm/C
Line sensitivity after trim (mission)  0.34 %/V     0.36 %/V
=====================================  ===========  ===========

At sf the target lies below the output at code 0, so every decision clears
its bit and the search ends at code 0. At fs it lies above the output at
code 63, and the search ends at code 63. With 20 mismatch samples the cover
lies between -8.96 mV and -5.92 mV at sf and between -8.93 mV and -5.89 mV
at fs, so every sample misses the row trim_range. The error, tempco and
line sensitivity after trim meet their rows at both corners, but the tester
procedure (section 5) rejects every such part as a trim failure, because
its search ends at code 0 or 63.

9.1 Width of the trim range
---------------------------

The trim switches native width in units, so for a base of b units the
output at code k lies UT ln((b + k)/b) above the output at code 0. The
largest step is the one from code 0 to code 1, UT ln(1 + 1/b), and the span
of the 64 codes is UT ln((b + 63)/b). A step of at most 2 mV at code 0
needs b of at least 12.4 units at 27 C (UT = 25.9 mV) and 14.3 units at
70 C (UT = 29.6 mV, ff_hot). The spans at 27 C, where the trim is run, are
given below for those bases and for the present design.

=================================  =======  =============  =============  ============
Trim                               Base     Step at code   Step at code   Span at 27 C
                                            0, 27 C        0, 70 C
=================================  =======  =============  =============  ============
Present design, 63 segment units   17       1.48 mV        1.69 mV        40.1 mV
Smallest base for 2 mV at 27 C     12.4     2.00 mV        2.29 mV        46.6 mV
Smallest base for 2 mV at 70 C     14.3     1.75 mV        2.00 mV        43.7 mV
=================================  =======  =============  =============  ============

The present design's span measured at sf and fs on the extracted core is
36.9 mV and 37.1 mV, about 8 % under its ideal figure. At a fixed code the
output at sf lies 52.0 mV above the output at fs, so a trim that covers
both corners needs a span of at least 52 mV without mismatch and about
55 mV at the worst of the 20 samples. Three sigma of the comparator offset
(1.38 mV in the clean-clone CI run) at each end of the range brings this to
about 63 mV.

The widest span that 64 monotone codes with a step of at most 2 mV allow
under this law is 46.6 mV, or 43.7 mV if the step must also hold at 70 C.
Segment weights above binary, with every carry step at the 2 mV limit,
raise it only to about 50 mV at 27 C. Every one of these falls short of the
52 mV that the skew corners need before mismatch, so the cover cannot be
widened to take in sf and fs within the specification's trim. The design
keeps its base of 17 units, and parts at those process points are rejected
at trim.

10 Drawn core
=============

maavr_core is drawn by layout/maavr_core.py, a klayout.db script that
``make layout`` runs. It draws every device from the kit's layers and
places it by coordinates that it computes itself, and it writes
build/gds/maavr_core.gds and the picture below. The core measures
236.8 um by 88.5 um inside its boundary, and its layout area in
signoff/maavr_core.toml is 20946 um2.

.. image:: maavr_core.png

The floor plan is given in the following table, from the bottom of the core
to its top.

==================  ==========================================================
Band                Contents
==================  ==========================================================
Bottom channel      met2 lines for ngate, vcas, ncb and vss, M3 (10/10 um),
                    the cascode bias stack (native 4/0.9 um and nfet_01v8
                    1/10 um) under the native array
Main row            M2 in four groups of 12 fingers of 50/1.5 um, two on
                    each side of the native array, and the native array in
                    seven groups: the cascode group, five unit groups of 16,
                    16, 17, 16 and 16 units, and a group of three dummies
Gate channel        nine met2 lines (node a, vcas, vss, g0 to g5) that every
                    gate head reaches by its own met1 stub
Switches            six segment switches and drivers at the top right edge,
                    over the right half of M2
Well                the PMOS mirror bank and the switches' PMOS devices in
                    one n-well with its n+ ring
==================  ==========================================================

The 81 native units take their places in a mirrored order about the centre
unit, which belongs to the 1-unit segment. Every unit of segments 1 to 4
has its mirror image in the same segment, so their centroids lie on the
centre. The odd units of the base and of segment 5 sit on either side of the
centre unit, which moves the base's centroid by 0.07 um and segment 5's by
0.04 um. The cascode group at the left end of the array is mirrored by a
group of three dummies at the right end, so the units and the four groups
of M2 share one centroid. Each group of fingers ends in a dummy whose gate
is on VSS and whose two diffusions sit on the net of the strip beside it
(VDD, d1 or VREF), so no dummy carries current. A contacted p+ tap column
stands between neighbouring groups, because no n+ diffusion may lie more
than 15 um from a tap and the fingers are 50 um tall. One p+ guard ring
surrounds the NMOS and native devices, and one n+ ring surrounds the n-well.
The mirror bank is one common-centroid row of 1/10 um fingers in the order
A B C A B C D C B A C B A, with a dummy at each end, where A is xpa, B xpb,
C xpc and D xpd. Every port is labelled on metal in the top cell, and node
a is labelled on its met2 line.

signoff/maavr_core.toml signs the core off on its own with the kit's
KLayout deck and Magic's full rules (zero errors), LVS against
spice/maavr_core.spice, extraction of capacitance and the row core_step.
A planted fault wires one unit of segment 3 to the gate line of segment 5,
which LVS catches.

Node a carries the gates of M2 and of every switched native unit, and only
the current I charges it after each trial code. The nodecap bench measures
it on the extracted core from the admittance at 1 MHz, where it is about 24
times as large in its imaginary part as in its real part. The figures from
the clean-clone CI run are given below, with the system bench's smallest DC
comparator overdrive over the 21 runs at each corner.

=======  ============  ============  ==================
Corner   Node a,       Node a,       Smallest overdrive
         code 20       code 63       at a decision
=======  ============  ============  ==================
tt       11.32 pF      12.83 pF      0.010 mV
ss_cold  11.32 pF      12.86 pF      0.007 mV
ff_hot   11.34 pF      12.82 pF      0.028 mV
=======  ============  ============  ==================

Node a exceeds the plan's budget of 10 pF, which the stretch row
node_a_budget prints. M2 alone, 3600 um2 of gate in weak inversion, gives
about 10 pF, and each switched native unit adds 0.034 pF. The start-up rows
and trim_search hold with it at every corner. An overdrive under the
comparator's 0.1 mV resolution may be decided either way, so the reference
code of each system run admits both outcomes of such a decision, and every
search of that run landed on an admitted code.

