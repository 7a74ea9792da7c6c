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
chosen so that the two slopes cancel near the centre of the trim (section 9).

The reference paper, "Design of an implantable sub-1 V voltage reference
with 15 ppm/°C accuracy using native transistors" (Amiri, Hedayatipour and
Aslanzadeh, in Persian), runs both devices in strong inversion, where its
equation (2) in section 3 gives the bias term as the square root of 2I
times the difference of 1/sqrt(k) of the two devices. Maavr runs at 95 nA
in each branch, so that the macro stays under 1 uW, and the native length
cannot exceed 0.908 um in the kit. M1 is then wide and M2 is 2400 um wide,
and both sit at an inversion coefficient far below 1. In weak inversion the
bias term becomes UT ln of the ratio of the two devices' specific currents,
which is nearly proportional to absolute temperature. The follower's
source moves by UT for every e-fold of native width, whatever the slope
factor, so the trim steps are logarithmic in the width and the output level
at zero slope is fixed by the two thresholds' slopes.

A beta multiplier with a res_high_po degeneration resistor sets the current
near 95 nA at tt. Long-channel PMOS mirrors feed M2 and the cascode bias, and
M3, a copy of the beta multiplier's NMOS diode, sinks the follower's current
from VREF. A native cascode holds the drain of M1 about 0.25 V above VREF.

The trim code has 7 bits. CODE[5:0] trims the native width. A fixed base of
17 units of 26 um by 0.9 um is always on, and segments of 1, 2, 4, 8, 16 and
33 units are switched in. Each segment's gate is connected to node a
through a transmission gate, or held at VSS, so no segment current passes
through a switch. VREF rises with the code, by 1.37 mV at code 0 and
0.29 mV at code 62 (dac bench at tt and 27 C, extracted macro, no
mismatch).

CODE[6] is the range bit. M2 is drawn as 48 fingers of 50/1.5 um, and 30 of
them form the range share, whose gates sit on the net gr and whose drains
stay on node a. In range 0 the range switch joins gr to node a, so all 48
fingers carry the current. In range 1 it holds gr at VSS, and the 18
fingers left on carry the whole current, so VGS2 rises by
n2 UT ln(48/18) = 1.17 x 25.7 mV x 0.98 = +29.5 mV at tt (hand figure).
The whole 64-code curve moves up with its steps unchanged, by 29.56 mV at
tt on the dac bench (section 5.1). Because the share can only raise the
curve, the native units were narrowed from the 50 um of the 6-bit design to
26 um, which puts range 0 UT ln(26/50) = -16.8 mV below the old curve at tt
with every step kept, and the union of the two ranges lies about the
target.

The code is found once on the tester by a search of maavr_trim against a
target that the tester forces on VTRIM. The search decides the range first
and then runs a 6-bit successive approximation in that range, and the chip
loads the 7 bits from fuses at every power-up.

Loads that draw current take the reference from VREF_BUF, the output of
the buffer maavr_buf, which BUF_EN enables (section 12). The trim still
runs on VREF.

Every figure in this datasheet names the run that made it and whether it
comes from the schematic, the extracted layout (section 17) or the
real-number model (section 14). The four analog blocks are drawn and placed
in one hard block, maavr_macro, with the wires between them and a VDD and
VSS ring (section 17.6), and every bench of signoff/maavr.toml simulates
the macro's one flat extraction. The trim logic maavr_trim is soft IP: its
SystemVerilog, with the stock OpenROAD flow's routed result as its proof,
is placed by the chip team with its always-on logic.

2 Pins
======

The hard block maavr_macro has the pins in the following table. Their
layers and edges are given in section 17.6.

================  =========  ==================================================
Pin               Direction  Function
================  =========  ==================================================
VDD, VSS          supply     Always-on rail, 1.4 V to 1.8 V
VDD_BUF           supply     Buffer supply, tied to VDD by the chip
VREF              output     Reference, into at most 2 pF and 0.45 nA of mean
                             load (section 11)
VTRIM             input      Trim target, forced by the tester during trim
                             only
CODE0 to CODE6    input      Trim code from maavr_trim, CODE6 the range bit
CMP_EN            input      Comparator enable from maavr_trim
CMP_OUT           output     Comparator decision to maavr_trim
BUF_EN            input      Enables the output buffer, static in mission mode
                             (section 12)
VREF_BUF          output     Buffered reference, 0 to 1 uA sourced into 2 pF
                             to 50 pF, at VSS while BUF_EN is low (section 12)
VREF_BUF_SENSE    input      Buffer feedback, tied to VREF_BUF at the load by
                             the chip
================  =========  ==================================================

The chip makes two ties that spice/maavr_top.spice shows: VDD_BUF to VDD,
and VREF_BUF_SENSE to VREF_BUF at the load, as a force and sense pair.

The trim logic maavr_trim, placed by the chip team, has the pins below
beside CODE[6:0], CMP_EN and CMP_OUT, which it shares with the macro.

============  =========  ====================================================
Pin           Direction  Function
============  =========  ====================================================
CLK           input      Trim clock, 50 kHz
RST_N         input      Power-on reset, active low, asynchronous
TRIM_START    input      Starts one search on its rising edge, sampled by a
                         rising CLK edge
TRIM_DONE     output     Search finished
CODE[6:0]     output     Code to program into fuses, bit 6 the range bit
CODE_IN[6:0]  input      Fused code, bit 6 the range bit
CODE_LOAD     input      Loads CODE_IN on its rising edge, without CLK.
                         After a search, CODE shows the search result
                         until RST_N, so a fused code reaches CODE only
                         after a reset
============  =========  ====================================================

3 Blocks
========

The macro is made of the blocks in the following table. The first four
are drawn and placed in maavr_macro.

==========  =================================================================
Block       Contents
==========  =================================================================
maavr_bias  Beta-multiplier NMOS pair (K = 8), eight res_high_po legs of
            0.35 um by 90 um, start-up device nfet_01v8 0.63/10 um
maavr_core  PMOS mirror bank, M2 (48 fingers of 50/1.5 um, 30 of them the
            range share on gr), M3, native follower array of 26/0.9 um
            units, native cascode and its bias, six segment switches and
            the range switch
maavr_cmp   Two-stage comparator, pfet_01v8_lvt pair of 40/4.5 um over an
            nfet_01v8_lvt mirror load of 10/10 um a side, second stage
            xgain nfet_01v8_lvt 5/10 um, local bias chain from one copy of
            the core's PMOS diode
maavr_buf   Output buffer: pfet_01v8_lvt pair of 2 x 20/10 um a side over
            an NMOS mirror, common-source second stage, two natives of
            20/0.9 um in series as the follower, 5.6 pF MIM Cc with a
            32-leg res_high_po Rz, output sink driven from the first stage
maavr_trim  Range decision, 6-bit successive-approximation search and
            7-bit fused-code register (SystemVerilog, sky130_fd_sc_hd
            through the stock OpenROAD flow), soft IP outside the hard
            block
==========  =================================================================

4 Electrical characteristics
============================

The table below gives the worst figure of every row over its corners and
mismatch samples, from a clean-clone CI run
(``.ci/run`` on a clean clone of 7838f8c, 1388 s on 8 cores; the earlier
clean-clone run of 3c8819a, before the model was refitted on the macro,
gave the same figure on every row). The later clean-clone run of 57bac91,
after the trim and range settling benches let their time step grow, read
the same worst figure on every row but range_settle, whose figure below is
from that run.
"Extracted" means the flat extraction of the drawn macro maavr_macro
(section 17.6), tied as maavr_top ties it, "model" the real-number model
against that netlist, and "Icarus" and "flow" the trim logic alone. Every row holds at the five corners tt,
ss_cold, ff_hot, sf and fs unless it names fewer. sf is process sf at
1.4 V and 0 C with high passives, fs process fs at 1.8 V and 70 C with low
passives. Rows with samples use 20 fixed-seed mismatch samples at 27 C at
each of their corners (30 at tt for the comparator, 30 at tt, ss_cold and
ff_hot for the buffer's offset). Rows marked (project) are the project's
own, and stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 20 16

   * - Row
     - Limit
     - Worst
     - Where
     - Run
   * - function_tt, error after trim
     - at most 2 %
     - 0.147 %
     - tt
     - extracted, logic in d_cosim
   * - function, error after trim
     - at most 2 %
     - 0.147 %
     - tt
     - extracted, logic in d_cosim
   * - trim_error, 27 C, tt, ss_cold and ff_hot
     - at most 2 %
     - 0.748 %
     - ss_cold, sample 3
     - extracted, logic in d_cosim
   * - trim_search, tt, ss_cold and ff_hot
     - 0 codes
     - 0 codes
     - every sample
     - extracted, logic in d_cosim
   * - trim_step, tt, ss_cold and ff_hot
     - at most 2 mV
     - 1.537 mV
     - ss_cold, sample 7
     - extracted
   * - trim_monotone, tt, ss_cold and ff_hot
     - at least 0 mV
     - 0.194 mV
     - ff_hot, sample 13
     - extracted
   * - trim_range (cover of the union), tt, ss_cold and ff_hot
     - at least 0 mV
     - 17.99 mV
     - ss_cold, sample 8
     - extracted
   * - comparator_offset, sigma
     - at most 2 mV
     - 1.359 mV
     - tt, 30 samples
     - extracted
   * - tempco, 0 C to 70 C at 1.6 V
     - at most 180 ppm/C
     - 127.8 ppm/C
     - fs
     - extracted
   * - tempco_stretch, tt
     - at most 100 ppm/C
     - 10.7 ppm/C
     - tt
     - extracted
   * - line, 1.4 V to 1.8 V
     - at most 6 %/V
     - 0.388 %/V
     - fs
     - extracted
   * - line_stretch
     - at most 2 %/V
     - 0.388 %/V
     - fs
     - extracted
   * - power and power_typical, 1.8 V, 27 C, tt
     - at most 2 uW and 1 uW
     - 0.737 uW
     - tt
     - extracted, logic in d_cosim
   * - startup, 10 us ramp into 2 pF
     - at most 500 us
     - 83.4 us
     - ss_cold
     - extracted
   * - model_agreement, 128 codes at three points
     - at most 2 mV
     - 0.534 mV
     - sf
     - model
   * - logic_bench
     - 0 failures
     - 0 of 8453 checks
     - once
     - Icarus, model
   * - logic_reset
     - 0 bits
     - 0 bits
     - once
     - Icarus
   * - logic_route
     - 0 violations
     - 0
     - once
     - flow
   * - logic_setup_slow, logic_setup_fast
     - at least 0 ns
     - 15995.5 ns
     - slow corner
     - flow
   * - logic_hold_slow
     - at least 0 ns
     - 1.227 ns
     - slow corner
     - flow
   * - logic_hold_fast
     - at least 0 ns
     - 0.240 ns
     - fast corner
     - flow
   * - random_start and random_start_code, tt (project)
     - at most 2 %, 0 codes
     - 0.147 %, 0 codes
     - tt
     - extracted, logic in d_cosim
   * - startup_zero (project)
     - at most 500 us
     - 58.9 us
     - ss_cold
     - extracted
   * - startup_bias (project)
     - at least 45 nA
     - 75.9 nA
     - sf
     - extracted
   * - startup_device (project)
     - at most 1 nA
     - 0.313 nA
     - ff_hot
     - extracted
   * - startup_overshoot (project)
     - at most 1 mV
     - 5.3e-7 mV
     - fs
     - extracted
   * - model_sweep (project)
     - at most 2 mV
     - 0.064 mV
     - ff_hot
     - model
   * - output_noise, 0.1 Hz to 10 Hz (project)
     - at most 33 uV
     - 4.53 uV
     - fs
     - extracted, .noise
   * - output_resistance (project)
     - at most 450 kOhm
     - 322 kOhm
     - sf
     - extracted
   * - node_a_budget, code 63 of range 0 (project, stretch)
     - at most 10 pF
     - 11.66 pF, missed
     - fs
     - extracted
   * - node_a_range, code 63 of range 0 (project)
     - at most 12.9 pF
     - 11.66 pF
     - fs
     - extracted
   * - trim_error_skew, 27 C, sf and fs (project)
     - at most 2 %
     - 0.779 %
     - fs, sample 3
     - extracted, logic in d_cosim
   * - trim_search_skew, sf and fs (project)
     - 0 codes
     - 0 codes
     - every sample
     - extracted, logic in d_cosim
   * - trim_step_skew, sf and fs (project)
     - at most 2 mV
     - 1.544 mV
     - fs, sample 7
     - extracted
   * - trim_monotone_skew, sf and fs (project)
     - at least 0 mV
     - 0.194 mV
     - sf, sample 13
     - extracted
   * - trim_range_skew (cover of the union), sf and fs (project)
     - at least 0 mV
     - 5.77 mV
     - fs, sample 8
     - extracted
   * - comparator_offset_fs, sigma of 30 samples (project)
     - at most 2 mV
     - 1.375 mV
     - fs, 30 samples
     - extracted
   * - trim_overlap, range 0 at code 63 over range 1 at code 0, 27 C
       (project)
     - at least 4 mV
     - 6.97 mV
     - sf, sample 19
     - extracted
   * - range_settle, VREF at the decision after a range change (project)
     - at most 0.1 mV
     - 0.0006 mV (run of 57bac91)
     - fs
     - extracted
   * - buf_trim_error, VREF_BUF after trim, 27 C, tt, ss_cold and ff_hot
       (project)
     - at most 2 %
     - 0.791 %
     - ss_cold, sample 3
     - extracted, logic in d_cosim
   * - buf_trim_error_skew, VREF_BUF after trim, 27 C, sf and fs (project)
     - at most 2 %
     - 0.830 %
     - fs, sample 3
     - extracted, logic in d_cosim
   * - buf_tempco, VREF_BUF (project)
     - at most 180 ppm/C
     - 127.2 ppm/C
     - sf
     - extracted
   * - buf_line, VREF_BUF (project)
     - at most 6 %/V
     - 0.383 %/V
     - fs
     - extracted
   * - buf_phase_margin
     - at least 45 deg
     - 62.1 deg
     - fs, 50 pF, no load
     - extracted
   * - buf_gain_margin
     - at least 10 dB
     - 28.6 dB
     - ff_hot, 2 pF, no load
     - extracted
   * - buf_offset, sigma, tt, ss_cold and ff_hot (project)
     - at most 1.2 mV
     - 0.78 mV
     - ss_cold, 30 samples
     - extracted
   * - buf_load_regulation, 0 to 1 uA (project)
     - at most 0.22 mV
     - 0.009 mV
     - fs
     - extracted
   * - buf_settle, load step to 0.45 mV (project)
     - at most 500 us
     - 376 us
     - ss_cold, 50 pF
     - extracted
   * - buf_enable, 50 pF, BUF_EN raised 600 us after the supply ramp
       (project)
     - at most 500 us
     - 132 us
     - sf
     - extracted
   * - buf_startup, 2 pF (project)
     - at most 500 us
     - 215 us
     - ss_cold
     - extracted
   * - buf_off_current (project)
     - at most 1 nA
     - 0.069 nA
     - ff_hot
     - extracted
   * - buf_noise, 0.1 Hz to 10 Hz (project)
     - at most 33 uV
     - 6.70 uV
     - fs
     - extracted, .noise
   * - buf_psrr, 1 kHz (project)
     - at most -40 dB
     - -50.3 dB
     - ss_cold
     - extracted
   * - power_buffered, 1.8 V, 27 C, tt (project)
     - at most 1 uW
     - 0.929 uW
     - tt
     - extracted, logic in d_cosim

The project row range_shift holds the rise of range 1 over range 0 at
code 0 to 20 mV to 33 mV at 27 C at the five corners, without samples, and
reads 29.41 mV (sf) to 29.69 mV (fs) in the same run.

In the same run the own configurations of the four drawn blocks and of
the macro (section 17) passed with their rows, and every planted fault was
caught. Five faults
sit in signoff/maavr.toml. The start-up device's gate on ngate leaves the
bias under 0.3 nA at tt, ss_cold, sf and fs (startup_bias), while at ff_hot
leakage alone starts it within the 2 ms run. The power-on reset missing
cmp_en leaves 1 bit unknown (logic_reset). Code bits 4 and 5 driving each
other's gate lines move model_agreement to 11.04 mV to 11.38 mV. The
buffer's Rz and Cc run from VREF_BUF instead of from its second stage
bring buf_phase_margin to -40.4 deg to -51.6 deg at 50 pF and no load where
it is measured, and the runs at 2 pF with no load print no margin, because
the open loop then has a pole in the right half plane. The range share's
gates on segment 5's gate line g5 instead of gr make the share follow
code5, which range_shift catches (range 1 sits 0.0003 mV below range 0 at
every corner). The earlier run of 7348cdb caught the same fault by
trim_monotone (-28.96 mV at ss_cold), at the cost of 60 dac runs in
series. The four that touch a drawn block are made in its schematic and its
layout script alike, and their build remakes every block's GDS and the
macro's, so each reaches the macro's extraction. The blocks' own
configurations catch a native unit on its neighbour's gate line (LVS of the
core), a resistor leg bypassed at its heads (LVS of the bias), the start-up
gate on ngate again (bias_current) and the compensation fault again
(buf_block_phase_margin), and the macro's configuration catches VREF and
VTRIM swapped at the comparator's inputs by the top script (LVS of the
macro).

The figures without mismatch that moved from the previous landing's
clean-clone run of 12cd4e5, whose benches read the four blocks' extractions
joined by estimated wires, moved because the drawn wires carry less than
the estimates (34.3 fF on VREF against 80 fF, 28.5 fF on pgate against
60 fF, 9.4 fF on ngate against 20 fF). The start-up at ss_cold fell from
100.6 us to 83.4 us, start-up from zero current from 60.1 us to 58.9 us,
buf_startup from 235 us to 215 us, buf_gain_margin rose from 28.2 dB to
28.6 dB, buf_enable rose from 131 us to 132 us at sf, and buf_psrr moved from
-50.1 dB to -50.3 dB. Node a at code 63 reads 11.664 pF against 11.659 pF
at fs. Every DC figure (the code map, tempco, line, power, output
resistance and noise) reads as before to the printed digit. The rows with
mismatch samples moved by more, because the flat extraction orders the
devices differently, so each sample draws another mismatch for each
device. Their worst figures moved by up to 0.13 points of error after
trim (trim_error from 0.624 % to 0.748 %) and 0.06 mV of offset sigma
(comparator_offset from 1.420 mV to 1.359 mV).

5 Operation
===========

At power-up RST_N is held low by the chip's power-on reset. It clears the
search state and cmp_en and sets the code to the reset code, range 0 at
code 57 (CODE = 7'd57, 0111001), with or without CLK. The reset code gives
0.44707 V at tt, the code nearest the target of 0.447 V (dac bench at 27 C,
extracted macro). In mission mode the chip strobes CODE_LOAD once to take
the fused code from CODE_IN. CLK is not needed for either, and the
comparator stays off. Once a search has run, CODE shows the search result
until the next RST_N. A CODE_LOAD strobe after a search still loads the
fused register, but its code reaches CODE only after a reset.

A search starts on the first rising CLK edge that sees TRIM_START high
after an edge that saw it low. That start edge enables the comparator and
sets the range trial, range 1 at code 0 (CODE 64, 1000000). The range trial
is held over the next three edges and decided on the fourth, which keeps
range 1 if VTRIM is above VREF and takes range 0 otherwise, and sets code
32 of that range. The first code trial is held over edges 5 to 7 and
decided on edge 8, whether or not the range changed. Switching the M2 share
moves its gate charge onto node a, and VREF read 40 us after a range
change, as a code trial is read, would still be 0.42 mV from its final
value at ss_cold and 0.23 mV at sf. Read at the decision, 80 us after the
change, it lies within 0.6 uV of its final value at every corner
(range_settle bench, extracted macro, clean-clone CI run of 57bac91). The
range trial also waits out the kick that enabling the comparator puts on
VREF (28.4 mV to 32.2 mV over the 30 samples at tt, cmp bench of the CI
run).

The five later code trials are each held for one edge and decided on the
next, because switching a segment gate onto node a draws charge that node
a needs about 20 us to recover at ss, 0 C. Each code decision keeps the
trial bit if VTRIM is above VREF and clears it otherwise, and sets the next
lower bit. After the last decision the comparator is disabled and
TRIM_DONE is asserted, on the 18th edge after the start edge (360 us at
50 kHz). TRIM_DONE and CODE then hold while TRIM_START stays high, and a new
search needs TRIM_START low for one CLK edge first. A TRIM_START pin that
is high through the power-on reset starts no search.

5.1 Code map
------------

CODE[6] selects the range and CODE[5:0] the code within it, so CODE 68 is
range 1 at code 4. The spans of the two ranges at 27 C on the extracted
blocks without mismatch are given below, from ``signoff sim`` of the dac
bench at each corner (sf and fs at their own supply and passives, run at
27 C). The cover is the margin by which the union of the ranges reaches
past the target on its nearer side.

=======  ======================  ======================  ========  ========  ========
Corner   Range 0, codes 0 to 63  Range 1, codes 0 to 63  Shift     Overlap   Cover
=======  ======================  ======================  ========  ========  ========
tt       0.41176 V to 0.44889 V  0.44132 V to 0.47840 V  29.56 mV  7.57 mV   31.4 mV
sf       0.43729 V to 0.47426 V  0.46670 V to 0.50364 V  29.41 mV  7.56 mV   9.71 mV
fs       0.38746 V to 0.42476 V  0.41716 V to 0.45442 V  29.69 mV  7.61 mV   7.42 mV
=======  ======================  ======================  ========  ========  ========

At tt the union runs from 35.2 mV below to 31.4 mV above the target, and
the shift of range 1 matches the hand figure of 29.5 mV. The overlap is the
height of range 0 at code 63 over range 1 at code 0, and the CI run reads
6.97 mV to 8.11 mV over 20 samples at each of the five corners (row
trim_overlap). A target in the overlap is reached by both ranges. The range
trial compares VTRIM with range 1 at code 0, so such a target ends in
range 1 when it lies above that output by more than the comparator's
offset, and near it the offset decides the range. Either result is
correct. The logic bench admits both ranges for such a target and checks
the code within the range chosen, and the system bench's reference follows
the comparator's own overdrive at the range trial. The target of 0.447 V
lies in the overlap at tt, where every sample of the CI run ended in
range 1.

6 Tester procedure
==================

The part is trimmed in one insertion at 1.6 V and 27 C, as follows.

1. Power VDD at 1.6 V with a ramp of 10 us or longer. The chip's power-on
   reset holds RST_N low during the ramp.
2. Force VTRIM at 0.447 V through the tester's own source (the benches use
   10 kOhm).
3. Run CLK at 50 kHz with TRIM_START low and wait 500 us (25 clocks) after
   the supply settles, so that a slow part has started before the first
   decision.
4. Drive TRIM_START high across a rising CLK edge. It may stay high until
   the part is released. BUF_EN must be held at one level from here until
   TRIM_DONE rises. Each BUF_EN edge moves VREF for about 3 us, by up to
   1.86 mV with 50 pF on VREF_BUF (buf_enable bench, CI run) and more with
   a lighter load. That is more than the overdrive of a marginal decision,
   so an edge just before a decision can change the range or the code.
5. Give at least eighteen more clocks (360 us) and wait for TRIM_DONE,
   which rises on the 18th edge after the start edge.
6. Read CODE[6:0], whose bit 6 is the range. CODE 0 (range 0 at code 0)
   or CODE 127 (range 1 at code 63) means that the target lay outside the
   union of the ranges. Such a part is a trim failure and is rejected, even
   where its output after trim happens to lie within 2 % of the target.
   Range 1 at code 0 (CODE 64) and range 0 at code 63 (CODE 63) are good
   parts, trimmed within one step.
7. Program the seven bits of CODE into the fuses and release VTRIM.
8. To check the fuses in the same insertion, pulse RST_N low, then strobe
   CODE_LOAD and read CODE. Without the reset CODE still shows the search
   result, whatever the fuses hold.

7 Output error before and after trim
====================================

Before trim the code is the reset code, range 0 at code 57. The table below
gives the output at 27 C before and after the search, over the 20 mismatch
samples of the system bench at each corner of the clean-clone CI run
(extracted macro, logic in d_cosim, target 0.447 V). Each corner runs at
its own supply, 1.6 V at tt, 1.4 V at ss_cold and sf and 1.8 V at ff_hot
and fs.

=======  ========================  ====================  ==================  ================
Corner   Range and code after      VREF at the reset     Error before trim   Error after trim
         trim                      code
=======  ========================  ====================  ==================  ================
tt       range 1, codes 2 to 8     0.4454 V to 0.4482 V  -0.36 % to +0.27 %  0.71 % at most
ss_cold  range 1, codes 15 to 24   0.4337 V to 0.4365 V  -2.98 % to -2.35 %  0.75 % at most
ff_hot   range 0, codes 24 to 34   0.4575 V to 0.4603 V  +2.35 % to +2.98 %  0.72 % at most
sf       range 0, codes 6 to 13    0.4707 V to 0.4736 V  +5.31 % to +5.96 %  0.72 % at most
fs       range 1, codes 36 to 51   0.4213 V to 0.4240 V  -5.74 % to -5.14 %  0.78 % at most
=======  ========================  ====================  ==================  ================

Every search of that run landed on its reference range and code, and no
sample is a trim failure. The error after trim comes from the step of the
code (up to 1.54 mV, 0.34 %) and the comparator's offset (1.36 mV to
1.37 mV sigma over these samples). The rows trim_error and trim_error_skew
are given in section 4.

7.1 Long record on the model
----------------------------

``make trim-yield`` runs the system bench with 20 samples at each of the
five corners and then 10,000 seeded draws of the model at each corner's fit
(section 14), each trimmed by maavr_trim in Icarus at 27 C and 1.6 V. Each
draw moves the model's output by a normal shift with the sigma of the
untrimmed output over the 20 system samples, and gives the comparator a
normal offset with the sigma of those samples' trip points. The record at
tt is run once more with the kit's global threshold spread added, 6 mV
sigma for nfet_01v8 and 6 mV times 1.37 for the native, independent, which
gives 10.2 mV of sigma on VREF. ngspice leaves these global variables at
zero, so no transistor bench carries them.

A draw passes the trim when its search ends neither in range 0 at code 0
nor in range 1 at code 63 and its output after trim lies within 2 % of the
target. Its tempco after trim is then taken by the box method over 0 C to
70 C in steps of 5 C at 1.6 V, from the model's temperature terms at the
draw's range and code, and is judged against 180 ppm/C under two slope
models. With interpolated slopes, the draw's M, MR, KM, KM1, KR, A1 and A2
move from the tt fit towards the sf or fs fit on the side of the draw's
shift, in proportion to the shift over that skew corner's untrimmed offset
from tt. With pure shifts, every draw keeps its record corner's own fit.
Every yield is judged against a target of 99.7 %. The records below were
made by benches/trim_yield.py, the second step of ``make trim-yield``, on
the 20 system samples at each corner of the clean-clone run of 7348cdb,
whose rows read as those of section 4.

==========  ========  ========  ========  ============  ============  ========  ========  =======
Record      Mismatch  Offset    Global    Error before  Error before  Trim      Worst     Yield
            sigma     sigma     sigma     trim, mean    trim, sigma   failures  error     on the
                                                                                after     trim
                                                                                trim
==========  ========  ========  ========  ============  ============  ========  ========  =======
tt          0.612 mV  1.381 mV  0         +0.02 %       0.14 %        0         1.40 %    100 %
ss_cold     0.618 mV  1.384 mV  0         -2.53 %       0.14 %        0         1.33 %    100 %
ff_hot      0.605 mV  1.381 mV  0         +2.65 %       0.13 %        0         1.32 %    100 %
sf          0.623 mV  1.381 mV  0         +5.77 %       0.14 %        0         1.36 %    100 %
fs          0.606 mV  1.394 mV  0         -5.45 %       0.14 %        0         1.25 %    100 %
tt, global  0.612 mV  1.381 mV  10.2 mV   +0.03 %       2.27 %        10        1.25 %    99.90 %
==========  ========  ========  ========  ============  ============  ========  ========  =======

Under the kit's global spread 10 of 10,000 draws end in range 0 at code 0
or in range 1 at code 63, and the yield on the trim of 99.90 % meets its
target. The previous landing, with one 6-bit range, rejected 829 draws of
its global record (91.71 %). The worst error after trim in the model's
record is larger than in the system bench, because 10,000 draws reach
further into the tails of the comparator's offset than 20 samples do. The
tempco after trim of the same draws is given below.

==========  ============  ==============  ============  ==============
Record      Worst         Yield, slopes   Worst         Yield, pure
            tempco,       interpolated    tempco,       shifts
            interpolated                  pure shifts
==========  ============  ==============  ============  ==============
tt          47.2 ppm/C    100 %           46.2 ppm/C    100 %
ss_cold     79.8 ppm/C    100 %           80.5 ppm/C    100 %
ff_hot      78.6 ppm/C    100 %           80.1 ppm/C    100 %
sf          149.9 ppm/C   100 %           151.3 ppm/C   100 %
fs          161.7 ppm/C   100 %           163.5 ppm/C   100 %
tt, global  161.4 ppm/C   99.90 %         213.2 ppm/C   99.37 %
==========  ============  ==============  ============  ==============

With the slopes interpolated, no draw that passes the trim exceeds
180 ppm/C, and the yield with the tempco judged stays at 99.90 %. With pure
shifts, 63 draws of the global record fail, every one of them over the
180 ppm/C of the tempco row and 10 of them trim failures as well, and the
yield of 99.37 % falls short of the 99.7 % target. A pure threshold shift
leaves the slopes alone, so the PTAT term that the trim adds grows with the
shift, and the draws far out in the global spread trim into a tempco over
the limit, as design review RV16 predicted. The kit's own skew corners tilt
the slopes as well, and the interpolated model follows them.

The same records give the buffered output after trim. Each draw adds an
offset of the buffer, drawn from its own seeds with the mean and the sigma
of VREF_BUF - VREF over the same 20 system samples, which ran their search
with BUF_EN high. The results are given below. The buffer's sigma over
these 20 samples, 0.81 mV to 0.82 mV, reads above the 0.77 mV to 0.80 mV of
the buffer bench's 30 samples in the CI run, which draw other seeds.

==========  ===========  ============  ============  =========
Record      Buffer       Buffer        Worst error   Buffered
            offset,      offset,       on VREF_BUF   yield
            mean         sigma         after trim
==========  ===========  ============  ============  =========
tt          0.403 mV     0.816 mV      1.44 %        100 %
ss_cold     0.322 mV     0.813 mV      1.74 %        100 %
ff_hot      0.371 mV     0.818 mV      1.52 %        100 %
sf          0.403 mV     0.821 mV      1.46 %        100 %
fs          0.358 mV     0.819 mV      1.35 %        100 %
tt, global  0.403 mV     0.816 mV      1.505 %       99.90 %
==========  ===========  ============  ============  =========

No draw that the tester accepts leaves 2 % on VREF_BUF, so the buffered
yield equals the yield on the trim. The buffer's offset is not trimmed,
and it takes up some of the margin that VREF leaves.

8 Main curves
=============

The curves below are written by ``make plots`` (scripts/plot_curves.py)
from ``signoff sim`` runs of the mission, startup and model benches at the
five corners, on the extracted macro without mismatch (run on 3c8819a,
whose netlists 7838f8c keeps).
The trimmed output
over temperature is swept at 1.6 V after the search has run at 27 C and
1.6 V, and it ends in range 1 at code 4 (CODE 68) at tt, range 1 at code 18
(CODE 82) at ss_cold, range 0 at code 29 at ff_hot, range 0 at code 8 at sf
and range 1 at code 43 (CODE 107) at fs. The legends give CODE.

.. image:: vref_temperature.png

From 0 C to 70 C the trimmed output spans 0.34 mV at tt, 1.53 mV at
ss_cold, 1.50 mV at ff_hot, 3.94 mV at sf and 4.01 mV at fs. At tt it falls
slightly to a flat bottom above 40 C, at ss_cold and fs it rises with
temperature, and at ff_hot and sf it falls to its lowest point near 65 C.
The two skew corners tilt the thresholds' slopes, so their curves are the
steepest (section 19). The same run swept the trimmed output over the
supply at each corner's own temperature.

.. image:: vref_supply.png

From 1.4 V to 1.8 V the output moves by 0.61 mV to 0.70 mV at every
corner, nearly in a straight line. The output against the code at 27 C and
1.6 V comes from the model bench's block simulations, with both ranges at
each corner.

.. image:: vref_code.png

Every range at every corner is monotone, and the dashed target of 0.447 V
crosses at least one range at each corner, both at tt. The larger step at
the 31-to-32 carry of each range comes from the extra unit in the 33-unit
segment. Range 0 runs from 411.8 mV to 448.9 mV at tt, 400.4 mV to
437.5 mV at ss_cold, 423.6 mV to 460.7 mV at ff_hot, 437.6 mV to 474.6 mV
at sf and 387.2 mV to 424.5 mV at fs, and range 1 lies 29.4 mV to 29.7 mV
above it at every corner. The start-up after a 10 us supply ramp into 2 pF
comes from the startup bench.

.. image:: startup.png

VREF follows the supply during the ramp and then rises without ringing to
its final value, which it reaches within 1 % after 45 us at tt, 83 us at
ss_cold, 26 us at ff_hot, 59 us at sf and 33 us at fs. The bias current
overshoots near the end of the ramp to 130 nA at tt, 165 nA at ff_hot and
fs and 92 nA at sf, against final values of 95 nA, 121 nA, 125 nA and
76 nA, and at ss_cold it ends at 78.5 nA without rising above it. The
drawn wires on pgate and ngate carry less than the estimates that stood
before, so the bias runs ahead of the output further than it did (108 nA
at tt).

9 Output level and temperature coefficient
==========================================

The output level at which the temperature coefficient is smallest is fixed by
the two thresholds' slopes. It was found by ``make level-sweep``, which runs
the core at tt from 0 C to 70 C with the M2 fingers resized. The result of
its run on the schematic of the 6-bit core, at code 20 with native units of
50 um, is given below.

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
closest to 0.45 V, and the range bit keeps that width in range 0. The
level sweep now runs at the reset code and was not run again for this
landing. The drawn core builds M2 from 48 fingers of 50 um and the native
units of 26 um, and its output at the reset code, range 0 at code 57, is
0.44707 V at tt (dac bench, extracted blocks). The target VTRIM is
0.447 V. At tt the search ends in range 1 at code 4, and the trimmed output
changes by 0.34 mV from 0 C to 70 C (section 8), a box tempco of
10.7 ppm/C (mission bench, row tempco_stretch, CI run).

10 Noise
========

The noise bench runs .noise at VREF with the macro at the reset code, the
comparator off and KLU turned off, because ngspice refuses .noise under
KLU. ngspice's devices make no noise in a transient run, so every figure
here is an estimate from the small-signal noise analysis around the
operating point. An extraction keeps no device names, so the bench reads
the bias resistors' part of the band from a copy of the degeneration string
in the bench, held at 0 V, whose noise current a controlled source puts
into nsrc in a second .noise run of its own. It withholds its band figure
if the copy makes no noise, so a resistor model that has lost its noise
cannot pass. The figures of the clean-clone CI run are given below.

=======  ===============  ==================  ==================
Corner   Spot noise at    0.1 Hz to 10 Hz,    Resistors' part of
         1 kHz            rms                 the band
=======  ===============  ==================  ==================
tt       171 nV/rtHz      4.40 uV             0.039 uV
ss_cold  169 nV/rtHz      4.34 uV             0.043 uV
ff_hot   174 nV/rtHz      4.52 uV             0.039 uV
sf       171 nV/rtHz      4.32 uV             0.040 uV
fs       172 nV/rtHz      4.53 uV             0.040 uV
=======  ===============  ==================  ==================

The project row output_noise holds the band's noise to 33 uV rms. Its peak
to peak, about 6.6 times the rms, then stays within half an LSB of a 10-bit
conversion of 0.45 V (0.22 mV) in the slow ADC. The resistors make noise,
but they reach VREF only through the bias current, on which VREF depends
weakly, so their share is small.

11 Output resistance
====================

VREF is the source of a weak-inversion follower, so its output resistance
is about UT/I. The load bench draws 10 nA out of VREF and then pushes
10 nA into it, by operating points, at the reset code, and prints the
larger of the two resistances. The figures of the clean-clone CI run are
given below.

=======  ==================  ===========================
Corner   Output resistance   Shift under 10 nA, larger
=======  ==================  ===========================
tt       278 kOhm            2.78 mV
ss_cold  313 kOhm            3.13 mV
ff_hot   242 kOhm            2.42 mV
sf       322 kOhm            3.22 mV
fs       236 kOhm            2.36 mV
=======  ==================  ===========================

The project row output_resistance holds it to 450 kOhm. The slow ADC's
reference input, a capacitive DAC of about 1 pF converting at up to
1 kS/s, draws about 0.45 nA on average, which then moves VREF by at most
0.2 mV, under half an LSB of a 10-bit conversion. A 10 nA load moves VREF
by about 3 mV, more than one trim step, so loads that draw current must use
the output buffer (section 12).

12 Buffered output
==================

VREF is a weak-inversion follower of about 300 kOhm, so a load that draws
current must take the reference from VREF_BUF. maavr_buf is a unity-gain
buffer from VREF to VREF_BUF, enabled by BUF_EN, for the always-on
domain's wake-up threshold ladders, the slow ADC's reference input and
local bias generators. Its input sees VREF through gates only, and the
trim path is unchanged: the comparator compares VTRIM with VREF, and the
buffer's offset is not trimmed.

12.1 Design
-----------

An lvt PMOS pair of 2 x 20/10 um a side, its wells on VDD, drives an NMOS
mirror of 20/10 um. A common-source NMOS stage with a PMOS current-source
load follows, and two natives of 20/0.9 um in series, their drain on VDD
through a PMOS switch, form the follower into VREF_BUF. The follower's
current rises with the load, so 1 uA of drive costs no quiescent current.
The output sink is a copy of the second stage, 1.5 times its size, driven
from the first stage's output, so it sinks more while VREF_BUF sits above
VREF. A 5.6 pF MIM capacitor in series with 32 res_high_po legs (about
2.7 MOhm) is placed around the second stage. The loop is closed in
maavr_top, which ties the buffer's fb input to its output, so a bench can
open it in the block's own netlist. The bias comes from pgate through one
1/20 um device and a local chain, as in the comparator. The design
decisions and their runs are kept in the design failures (notes 20 to 26).

The buffer draws 103 nA at tt, 74 nA at ss_cold, 149 nA at ff_hot, 90 nA
at sf and 126 nA at fs (buf_enable bench, CI run), of which the follower
and the sink carry 42 nA at tt. The loop's speed is set by the follower's
pole at 50 pF and no load, near 4 kHz, and its unity-gain frequency sits
at about that pole. While BUF_EN is low the buffer draws under 0.07 nA.
BUF_EN low holds n1, n2 and nb at VSS and pb at VDD, and pulls VREF_BUF
to VSS. The mirror node mir and the common source cs are not held and
float.

12.2 Use
--------

BUF_EN is static in mission mode. It may be high from power-up, and the
search may run with it high, because the buffer loads VREF with gates only.
The system and mission benches run that way and print both outputs. The
load on VREF_BUF may be 2 pF to 50 pF and may source 0 to 1 uA. A short of
VREF_BUF to VSS draws 35 uA at sf, 41 uA at ss_cold, 106 uA at tt, 194 uA
at ff_hot and 203 uA at fs (buf_step bench, CI run), and does not move
VREF.

12.3 Loop and load steps
------------------------

The buf_loop bench opens the loop between VREF_BUF and VREF_BUF_SENSE,
outside the macro, with a voltage
and then a current injection and combines the two by Middlebrook's general
formula, at 2 pF and 50 pF and at 0 and 1 uA. The loop gain and phase at
tt and no load are shown below.

.. image:: buf_loop.png

The phase margin is least at 50 pF and no load, 62.1 deg at fs, and the
gain margin least at 2 pF and no load, 28.6 dB at ff_hot (CI run). The loop
gain at DC is 80.7 dB to 82.2 dB. On the schematic buffer an earlier
landing read 66.0 deg and 22.5 dB (at 2 pF and 1 uA). The drawn buffer
adds about 4 % of wiring beside its 5.6 pF capacitor, which lowers the
unity-gain frequency slightly, and its second-stage and output nets carry
more capacitance, which moves the gain margin's crossing. The buf_step
bench steps 1 uA out of VREF_BUF with 100 ns edges and back, which shows
the same loop in time.

.. image:: buf_step.png

The step dips VREF_BUF by the follower's change of gate-source voltage,
73 mV to 111 mV, because the loop cannot follow a 100 ns edge, and the
release lifts it by 53 mV to 84 mV. The output then returns within
0.45 mV along the loop's response, whose time constant is about 45 us at
tt. At 50 pF the return after the release is first limited by the output
sink, which grows only as far as n1 rises.

12.4 Characteristics
--------------------

Every figure of the buffer at each corner is given below, from the
clean-clone CI run on the extracted macro. The loop figures are the least
over the four loads, the load-step and start-up figures the larger of the
two loads. The buffer's offset over 30 samples is a row at tt, ss_cold and
ff_hot only.

=====================================  =============  ===========  ===========  ===========  ===========  ===========
Figure (bench)                         Row limit      tt           ss_cold      ff_hot       sf           fs
=====================================  =============  ===========  ===========  ===========  ===========  ===========
Phase margin (buf_loop)                at least 45    67.3 deg     67.6 deg     66.5 deg     72.5 deg     62.1 deg
Gain margin (buf_loop)                 at least 10    31.6 dB      34.7 dB      28.6 dB      30.0 dB      32.8 dB
Unity-gain frequency, 50 pF, no load   printed        3.66 kHz     2.51 kHz     5.40 kHz     3.20 kHz     4.37 kHz
Load regulation, 0 to 1 uA (buf_step)  at most 0.22   0.008 mV     0.008 mV     0.008 mV     0.008 mV     0.009 mV
Load-step recovery to 0.45 mV          at most 500    264 us       376 us       183 us       300 us       283 us
Offset at no mismatch (buf_step)       printed        0.23 mV      0.24 mV      0.20 mV      0.24 mV      0.19 mV
Offset sigma, 30 samples (buf_offset)  at most 1.2    0.77 mV      0.78 mV      0.76 mV      not run      not run
Error after trim, 20 samples (system)  at most 2 %    0.78 %       0.79 %       0.78 %       0.76 %       0.83 %
Tempco after trim (mission)            at most 180    11.4 ppm/C   46.6 ppm/C   49.6 ppm/C   127.2 ppm/C  125.6 ppm/C
Line sensitivity after trim (mission)  at most 6      0.36 %/V     0.35 %/V     0.34 %/V     0.34 %/V     0.38 %/V
Enable at 600 us, 50 pF (buf_enable)   at most 500    128 us       61 us        89 us        132 us       111 us
Start-up, 2 pF (buf_startup)           at most 500    124 us       215 us       69 us        131 us       102 us
Start-up, 50 pF (buf_startup)          printed        84 us        159 us       87 us        105 us       59 us
Noise, 0.1 Hz to 10 Hz (buf_noise)     at most 33     6.58 uV      6.55 uV      6.68 uV      6.52 uV      6.70 uV
Spot noise at 1 kHz (buf_noise)        printed        590 nV/rtHz  629 nV/rtHz  554 nV/rtHz  581 nV/rtHz  597 nV/rtHz
Supply rejection at 1 kHz (buf_noise)  at most -40    -52.5 dB     -50.3 dB     -56.5 dB     -50.4 dB     -54.6 dB
Current with BUF_EN low (buf_enable)   at most 1      0.048 nA     0.039 nA     0.069 nA     0.039 nA     0.065 nA
Quiescent current (buf_enable)         printed        103 nA       74 nA        149 nA       90 nA        126 nA
=====================================  =============  ===========  ===========  ===========  ===========  ===========

The buf_enable bench raises BUF_EN 600 us after the supply ramp, and the
enable times above hold for that condition only. A buffer held off for
longer starts from another level of mir, which floats while BUF_EN is low,
and can take several times longer to enable at the slow corner.

The noise figures are estimates from .noise, because ngspice's devices are
silent in a transient run, and the buffer's noise is led by its input pair
and mirror. The offset at no mismatch is systematic and lies in the error
after trim. The error after trim at sf and fs is the row
buf_trim_error_skew. power_buffered, the macro's power with BUF_EN high
and no load at 1.8 V and 27 C, is 0.929 uW at tt (power bench), against
1 uW.

Once drawn, the buffer's start-up into 2 pF at ss_cold went from 198 us to
235 us and its enable at tt from 105 us to 128 us, because the extraction
puts 41 fF on cs, 77 fF on mir and 60 fF on n2 that the schematic did not
hold, and the enable at 50 pF waits on those nodes at the start. The drawn
pair's first order, with its end dummies on mir, read -45.0 dB of supply
rejection at ss_cold, and the order of section 17.4 reads -50.3 dB there in
the CI run of the drawn macro (failure note 34).

12.5 Disturbance of VREF
------------------------

The buffer's input pair has its wells on VDD, so a step of its common
source does not couple into VREF. The excursions of VREF are printed for
the datasheet and hold no row. They are given below, from the CI run.

=========================================  ========  ========  ========  ========  ========
VREF's largest excursion                   tt        ss_cold   ff_hot    sf        fs
=========================================  ========  ========  ========  ========  ========
BUF_EN rising, 50 pF (buf_enable)          0.37 mV   0.27 mV   0.53 mV   0.37 mV   0.36 mV
BUF_EN falling, 50 pF (buf_enable)         1.43 mV   1.13 mV   1.86 mV   1.37 mV   1.58 mV
Load step, 2 pF on VREF_BUF (buf_step)     0.42 mV   0.34 mV   0.57 mV   0.36 mV   0.54 mV
Load step, 50 pF on VREF_BUF (buf_step)    0.12 mV   0.11 mV   0.15 mV   0.12 mV   0.15 mV
VREF_BUF shorted to VSS (buf_step)         0 mV      0 mV      0 mV      0 mV      0 mV
=========================================  ========  ========  ========  ========  ========

The excursions grew once the buffer was drawn: the schematic buffer moved
VREF by 0.90 mV at most, at BUF_EN falling at ff_hot, and the first drawn
buffer by 1.92 mV, because its inp line, which is VREF, ran beside the lines
of fb and cs, which swing at an edge. The inp line now runs nearest the pair
beside the vdd line, and the extraction holds 4.1 fF from inp to cs,
3.5 fF to fb and 3.7 fF to n1 (failure note 36). The previous landing read
1.35 mV at BUF_EN falling at ff_hot with the 6-bit core at code 20, and
the range bit's landing 1.72 mV there at the reset code. The drawn macro
reads 1.86 mV, because VREF's drawn wires carry 34 fF where the estimate
held 80 fF, so the same charge moves VREF further. VREF recovers within
0.1 mV in 2.1 us to 2.7 us after BUF_EN falls.

The wells on VDD put the pair's gate capacitance between VREF and the
supply. With BUF_EN high, VREF then takes the supply at 1 kHz at -54.2 dB
at tt, -53.0 dB at ss_cold and -52.6 dB at sf (buf_noise bench, CI run),
against about -56 dB with the wells on the common source.

12.6 Model
----------

The real-number model gives VREF_BUF = VREF + Vos - Rout Iload, with Vos
and Rout from the model bench's own block simulations at 0 and 1 uA at each
corner. Both terms are well under 0.5 mV, so no row holds them, and the
model bench prints its difference from the transistors at 0.5 uA and at
0 C and 70 C instead. The figures of ``make model-params``, which the CI
run's model bench repeated, are given below.

=======  ==========  ==========  ===============
Corner   Vos         Rout        Largest
                                 difference
=======  ==========  ==========  ===============
tt       0.234 mV    7.8 Ohm     0.049 mV
ss_cold  0.229 mV    7.9 Ohm     0.090 mV
ff_hot   0.241 mV    7.6 Ohm     0.110 mV
sf       0.231 mV    7.7 Ohm     0.072 mV
fs       0.249 mV    8.1 Ohm     0.069 mV
=======  ==========  ==========  ===============

13 Power
========

The power bench runs the macro in mission mode at 1.8 V and 27 C, with the
trim logic's standard-cell buffers as transistors and the logic itself in
d_cosim, taken through its power-on reset with CLK static and the fused
code loaded. It draws 0.737 uW (clean-clone CI run, row power). The
d_cosim logic draws no current, so the routed trim logic's leakage at tt
from the kit's Liberty is given as a bound beside it: 0.61 nW (flow bench
of the same run) for the 167 cells of the routed netlist. The macro's
mission-mode power with the logic is then at most 0.738 uW, against 1 uW
at typical. The range switch carries only the gate charge of the M2 share,
so the range bit adds no branch current.

A second run of the same bench holds BUF_EN high from power-up with 2 pF
and no load on VREF_BUF (project row power_buffered). The macro then draws
0.929 uW, of which the buffer takes about 0.19 uW.

14 Real-number model
====================

model/maavr_model.sv gives VREF as a real number from the 7-bit code, the
supply and the temperature. With n the 6-bit code CODE[5:0] and r the range
bit CODE[6], it reads

    VREF = V0 + m (1 + k (T - 27)) (kT/q) ln(Weff(n)/Weff(57)) + mr (1 + kr (T - 27)) (kT/q) ln(48/18) r + a1 (T - 27) + a2 (T - 27)^2 + s (VDD - 1.6)

    Weff(n) = W(n) + e (Wall - W(n))

where k is km in range 0 and km1 in range 1. W(n) counts the base and the
switched segments in drawn units (17, 1, 2, 4, 8, 16 and 33), Wall is all
81 units, and 48 and 18 are the fingers of M2 that carry the current in
range 0 and in range 1. The counts are never fitted. The model bench
simulates the macro at its corner through signoff's header and netlist
(extracted macro). At 27 C and 1.6 V, codes 0, 1, 2, 4, 8, 16, 32 and 63
of range 0 with the reset code give m and e, and the same codes in range 1
give mr. The reset code at 0 C, 27 C and 70 C gives V0, a1 and a2, the
range 0 codes at 0 C and 70 C give km, the range 1 codes at 0 C and 70 C
give km1 and kr, and the reset code at 1.4 V and 1.8 V gives s. The model
then runs in Icarus with those parameters and is compared with the
transistors on all 128 codes at the corner's own supply and temperature
and at 1.6 V at 0 C and at 70 C (row model_agreement), and at the reset
code over 0 C to 70 C at 1.6 V and over 1.4 V to 1.8 V at the corner's
temperature (project row model_sweep). The fitted parameters, written to
model/maavr_corners.svh by ``make model-params`` from the model bench's
runs at the five corners on the extracted macro, are given below. The
CI run's model bench printed the same figures. The fit on the four blocks'
extractions before the macro was drawn differed by at most 0.4 ppm/C in
km, km1 and kr and by 0.0025 mV/V in s. The flat extraction gives the
nfet_01v8 devices 30 um2 and the pfet_01v8 devices 40 um2 more drain and
source area than the four blocks' own extractions do.

=======  =========  =====  =====  ===========  ===========  ===========  ===  ===========  =========  ==========
Corner   V0         m      mr     km           km1          kr           e    a1           a2         s
=======  =========  =====  =====  ===========  ===========  ===========  ===  ===========  =========  ==========
tt       0.44707 V  0.919  1.165  -436 ppm/C   -249 ppm/C   -418 ppm/C   0    -2.0 uV/C    282 nV/C2  1.615 mV/V
ss_cold  0.43570 V  0.920  1.166  -365 ppm/C   -233 ppm/C   -366 ppm/C   0    -15.5 uV/C   347 nV/C2  1.593 mV/V
ff_hot   0.45885 V  0.918  1.164  -524 ppm/C   -273 ppm/C   -483 ppm/C   0    9.3 uV/C     234 nV/C2  1.645 mV/V
sf       0.47280 V  0.916  1.160  -871 ppm/C   -372 ppm/C   -742 ppm/C   0    8.3 uV/C     224 nV/C2  1.645 mV/V
fs       0.42264 V  0.923  1.170  -289 ppm/C   -228 ppm/C   -296 ppm/C   0    -23.2 uV/C   351 nV/C2  1.595 mV/V
=======  =========  =====  =====  ===========  ===========  ===========  ===  ===========  =========  ==========

The agreement of the same runs is given below. The model bench also prints
the largest difference between the tempco of the model and of the
transistors over 14 codes of both ranges at 1.6 V (tempco_error_ppm), which
no row judges.

=======  ===================  ==================  ==========================
Corner   Agreement, 128       Agreement, sweeps   Tempco difference, worst
         codes at three       (model_sweep)       code
         points
         (model_agreement)
=======  ===================  ==================  ==========================
tt       0.216 mV             0.022 mV            4.8 ppm/C, range 0 code 16
ss_cold  0.193 mV             0.032 mV            3.5 ppm/C, range 0 code 16
ff_hot   0.266 mV             0.064 mV            6.3 ppm/C, range 0 code 16
sf       0.534 mV             0.031 mV            12.7 ppm/C, range 0 code 16
fs       0.099 mV             0.035 mV            1.5 ppm/C, range 0 code 16
=======  ===================  ==================  ==========================

The slope m lies 8 % under 1, in line with the span of each range (section
19.1), and no off unit carries a share of current that the fit can see.
mr, 1.160 to 1.170, is the slope factor n2 of M2 that the hand figure of
the shift takes as 1.17. The code term's slope falls with temperature at
every corner, most steeply at sf, and the model's tempco then stays within
12.7 ppm/C of the transistors'. The planted fault that swaps the gate lines
of code bits 4 and 5 in the schematic and the layout script moves
model_agreement to 11.04 mV to 11.38 mV at the five corners and is caught
(CI run). Smaller slips that stay under 2 mV are listed in the design
review.

The model also gives VREF_BUF from VREF, the buffer's offset and its output
resistance (section 12.6). The logic bench runs the model with no load.

15 Trim logic
=============

maavr_trim is written in SystemVerilog and runs against the transistors
through d_cosim in the system, mission and power benches. It has three
checks of its own. The reset test in Icarus starts every flop unknown,
asserts RST_N with CLK static and counts the outputs that stay unknown
(row logic_reset). The logic bench runs maavr_trim around the model in
Icarus with each corner's fitted parameters at 27 C and 1.6 V. It first
checks that the model rises with the code in each range at each corner.
It then places the target between every pair of adjacent codes of each
range at each corner, with the comparator's offset at zero and at plus and
minus 6 mV (three times the 2 mV of the row comparator_offset). It checks
that every search takes exactly 18 clocks, that the range it ends in can
reach the target, and that the code is the highest code of that range
whose output plus offset lies below the target. It also puts the target
5 mV below range 0 at code 0 and 5 mV above range 1 at code 63 and checks
that the search ends on CODE 0 and CODE 127, loads all 128 fused codes with
CLK static and reads each back on CODE, resets in the middle of a search,
holds TRIM_START high through and after a search, and holds it high
through the power-on reset. It made 8453 checks with 0 failures (row
logic_bench) in the clean-clone CI run.

The search takes 18 clocks from the start edge to TRIM_DONE, against 12 in
the 6-bit design. The range trial and the first code trial are each
decided on the fourth edge after they are set (RANGE_HOLD = 3), and the
other five code trials on the second.

The flow bench takes maavr_trim through the stock OpenROAD flow on
sky130hd by flow/run.sh, with flow/config.mk and flow/constraint.sdc. CLK
and CODE_LOAD are two asynchronous clocks of 20 us, the derate is written
as ``set_timing_derate -early 0.95`` and ``set_timing_derate -late 1.05``,
and the flow repairs and times at the kit's ss_100C_1v40 and ff_n40C_1v95
Liberty. The figures of the clean-clone CI run are given below, each taken
in its own OpenROAD session for its corner.

==========================  ============
Figure                      Value
==========================  ============
Violations after routing    0
Setup slack, slow corner    15995.5 ns
Hold slack, slow corner     1.227 ns
Setup slack, fast corner    15999.0 ns
Hold slack, fast corner     0.240 ns
Leakage at tt               0.61 nW
==========================  ============

The routed logic holds 167 cells, 46 of them tap cells and 28 flip-flops,
with 1484 um2 of cells at 43 % utilization of its core (flow bench, CI
run). Most of the repair buffers are hold delays on CODE_IN, whose minimum
input delay is zero.

16 Loops of the macro
=====================

The macro's one loop is the self-biased beta multiplier of maavr_bias,
whose positive feedback through the PMOS mirror and the degenerated NMOS
pair sets the current. It has a stable zero-current state, which the
start-up device leaves by pulling ngate up from VDD while pgate is low. The
startup bench shows both starts at every corner: after a 10 us supply ramp
into 2 pF and from the zero-current state with the supply up. It prints the
settling within 1 % of the output at the end of a 2 ms run, only while the
bias current ends at more than half its design value, and the largest
excursion of VREF above its final value after the ramp (project row
startup_overshoot, at most 1 mV). The figures of the clean-clone CI run are
given below.

=======  ==============  ==============  ============  =============
Corner   Settling after  Settling from   Overshoot     Start-up
         the ramp        zero current    after ramp    device current
=======  ==============  ==============  ============  =============
tt       45.3 us         37.8 us         0 mV          0.0016 nA
ss_cold  83.4 us         58.9 us         0 mV          0.0014 nA
ff_hot   26.3 us         17.8 us         2.7e-7 mV     0.313 nA
sf       59.3 us         49.3 us         0 mV          0.0014 nA
fs       33.2 us         25.7 us         5.3e-7 mV     0.044 nA
=======  ==============  ==============  ============  =============

The output settles without ringing at every corner (section 8). The
settling after the ramp at ss_cold took 78.3 us before the buffer joined
the macro, 85.8 us with the buffer's gates and wires on VREF and pgate, and
took 100.6 us with the drawn blocks, whose extraction adds capacitance on
pgate and ngate and 13 fF between them (failure note 27). It takes 83.4 us
on the drawn macro, whose wires carry less than the estimates that stood
between the blocks (section 17.6). The start-up
device is 0.63 um wide for the start at ff_hot and draws 0.31 nA there once
running.

The output buffer is the macro's one feedback amplifier. Its stability is
shown by the buf_loop bench at every corner, at 2 pF and 50 pF and at 0 and
1 uA (section 12.3, rows buf_phase_margin and buf_gain_margin), and in time
by the buf_step bench. Its start-up is the macro's: with BUF_EN high from
power-up, VREF_BUF follows VREF within 1 % of the steady VREF 215 us after
the 10 us ramp into 2 pF at ss_cold (row buf_startup), judged only while
the bias branch carries at least 45 nA. The comparator is an open-loop
two-stage circuit.

17 Drawn blocks
===============

Every analog block is drawn by its own klayout.db script in layout/, which
``make layout`` runs: maavr_core.py, maavr_bias.py, maavr_cmp.py and
maavr_buf.py. The kit's layer table, contacts, MOS finger rows, taps, the
res_high_po leg and the routing helpers sit in one shared module,
layout/sky130_draw.py. Each script places its devices by coordinates that
it computes itself and writes build/gds/CELL.gds and the block's picture.
``make lef`` writes a LEF view of each block with Magic from its GDS, with
one pin for every port of the block's schematic. layout/maavr_top.py places
the four blocks in maavr_macro (section 17.6), and every bench of
signoff/maavr.toml simulates the macro's flat extraction (capacitance
only), wires included.

Each block is also signed off on its own by a configuration of kind analog
(signoff/maavr_core.toml, maavr_bias.toml, maavr_cmp.toml and
maavr_buf.toml): DRC with the kit's KLayout deck and Magic's full rules,
LVS against the block's schematic, extraction, its LEF and one row on the
block alone. The KLayout deck that signoff runs (sky130A_mr.drc) has no rule
licon.15 of the kit, NPC at least 0.1 um round every licon on poly, so
``make npc-enclosure`` checks that rule on every block and on the macro
(scripts/npc_enclosure.py); in the clean-clone CI run of 392b7ef no cell had
a fault under it. The blocks' sizes are given in the following table, from
the clean-clone CI run. The area is the one that signoff prints, and the pins
are those of the LEF.

==========  =====================  =========  ====
Block       Size                   Area       Pins
==========  =====================  =========  ====
maavr_core  236.76 um x 75.17 um   17797 um2  12
maavr_bias  132.1 um x 33.5 um     4425 um2   4
maavr_cmp   67.75 um x 88.53 um    5998 um2   7
maavr_buf   207.13 um x 100.25 um  20765 um2  7
==========  =====================  =========  ====

The core was 236.8 um by 88.5 um and the comparator 67.8 um by 86.0 um
before the range bit. The rows of those configurations are given in the
following table, from the same run, each on the block's extraction.

======================  ===================================  ========  ========  ========
Row                     Condition and limit                  tt        ss_cold   ff_hot
======================  ===================================  ========  ========  ========
core_step               largest step at code 0, 20 samples   1.51 mV
                        at tt only, bench bias, at most
                        2 mV
bias_current            after 2 ms on the core's PMOS        94.5 nA   78.3 nA   120.6 nA
                        half, at least 45 nA
cmp_offset              sigma of 30 samples, bench bias,     1.32 mV   1.33 mV   1.33 mV
                        at most 2 mV
buf_block_phase_margin  50 pF, no load, bench bias, at       87.5 deg  89.8 deg  82.8 deg
                        least 45 deg
======================  ===================================  ========  ========  ========

Every port is labelled on metal in the top cell of its block, and so are the
inner nets that a bench reads (node a and gr of the core, nsrc of the bias,
and cs, mir, out1, out2, pb, pc and bd of the comparator). A label that is
no port does not become a pin of the LEF. Each block's configuration
carries planted faults where a slip of its script is likely: a unit of
segment 3 on the gate line of segment 5 in the core and a resistor leg
bypassed at its heads in the bias, which LVS catches, and the start-up gate
on ngate and the buffer's compensation run from its output, which are made
in the schematic and the script alike and caught by the bias and
phase-margin rows.

17.1 Core
---------

The core measures 236.76 um by 75.17 um inside its boundary.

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
                    each side of the native array, reaching down beside the
                    bottom channel, and the native array of 26 um units in
                    seven groups: the cascode group, five unit groups of 16,
                    16, 17, 16 and 16 units, and a group of three dummies
Gate channel        ten met2 lines (node a, gr, vcas, vss, g0 to g5) that
                    every gate head reaches by its own met1 stub
Switches            six segment switches and the range switch with their
                    drivers, in seven columns at the top right edge over
                    the right half of M2, the last labelled code6
Well                the PMOS mirror bank and the switches' PMOS devices in
                    one n-well with its n+ ring
==================  ==========================================================

M2's fingers are 50 um tall and the native units 26 um, so M2 reaches down
to the bottom channel and both rows end level under the gate channel. The
outer group of each half of M2 holds 7 fingers of the range share and 5
that stay on, the inner group 8 and 4, with the on fingers spread evenly
among the share, and the right half mirrors the left. Each half then holds
15 share and 9 on fingers, and the share and the on fingers each keep their
centroid at the array centre. Each share finger has its gate on gr and its
drain on node a, and each on finger its gate and drain on node a.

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
than 15 um from a tap and M2's fingers are 50 um tall. One p+ guard ring
surrounds the NMOS and native devices, and one n+ ring surrounds the
n-well. The mirror bank is one common-centroid row of 1/10 um fingers in
the order A B C A B C D C B A C B A, with a dummy at each end, where A is
xpa, B xpb, C xpc and D xpd. The range switch is a segment switch with the
gates of its transmission gate and its pull-down swapped, so code6 high
holds gr at VSS and code6 low joins it to node a. Every port is labelled on
metal in the top cell, and node a and gr are labelled on their met2 lines.

signoff/maavr_core.toml signs the core off on its own with the kit's
KLayout deck and Magic's full rules (zero errors), LVS against
spice/maavr_core.spice (117 devices and 12 ports), extraction of
capacitance and the row core_step. A planted fault wires one unit of
segment 3 to the gate line of segment 5, which LVS catches.

Node a carries the gates of M2 and of every switched native unit, and only
the current I charges it after each trial code. The nodecap bench measures
it on the extracted macro from the admittance at 1 MHz, where its imaginary
part is 7.6 to 10.1 times its real part, and withholds the figure below a
ratio of 5 (failure note 37). The figures from the clean-clone CI run are
given below, at the reset code and at code 63 of range 0, with the system
bench's smallest DC comparator overdrive over the 21 runs at each corner.

=======  ============  ============  ==================
Corner   Node a,       Node a,       Smallest overdrive
         reset code    code 63       at a decision
=======  ============  ============  ==================
tt       11.23 pF      11.31 pF      0.007 mV
ss_cold  11.09 pF      11.17 pF      0.040 mV
ff_hot   11.29 pF      11.36 pF      0.000 mV
sf       10.89 pF      10.96 pF      0.015 mV
fs       11.58 pF      11.66 pF      0.011 mV
=======  ============  ============  ==================

Node a exceeds the plan's budget of 10 pF, which the stretch row
node_a_budget prints, and stays under the 12.9 pF of the 6-bit design,
which the project row node_a_range holds. M2 alone, 3600 um2 of gate in
weak inversion, gives about 10 pF, and the narrower units lighten the rest.
The start-up rows, range_settle and trim_search hold with it at every
corner. An overdrive under the comparator's 0.1 mV resolution may be
decided either way, so the reference code of each system run admits both
outcomes of such a decision, and every search of that run landed on an
admitted code.

17.2 Bias
---------

.. image:: maavr_bias.png

maavr_bias is one row of eleven 10/10 um units in the order D B B B B A B
B B B D, where A is xn1 at the centre, B the eight units of xn2 and D a
dummy with its source, drain and gate on VSS. Every unit is its own
diffusion with its source on the same side, so the nine active units see
the same surroundings. Netgen merges the eight units into the 80 um device
of the schematic. The eight res_high_po legs of the degeneration string
stand side by side under the row, with a dummy leg at each end whose heads
sit on VSS, and the start-up device stands beside the string, apart from
the pair. One p+ ring surrounds the block.

The bias row of maavr_bias.toml runs the block alone on two pfet_01v8 of
4/10 um, the core's mirror devices, after a 10 us supply ramp from zero,
and reads the current into xn2's drain at the pgate pin after 2 ms. The
drawn block carries about 1 % less current than the schematic, because
eight units of 10 um simulate slightly less than one device of 80 um. Its
extraction holds 13 fF between ngate and pgate, which xn2 multiplies by its
gain. That coupling made the start at ff_hot late enough that VREF stood
4.4 mV above its final value when a 10 us ramp ended, and the start-up
device was widened from 0.42 um to 0.63 um (failure note 27).

17.3 Comparator
---------------

.. image:: maavr_cmp.png

The input pair is one row of four 20/4.5 um lvt fingers in the order A B B
A, with a dummy at each end, in its own n-well whose n+ ring is tied to cs.
The load mirror is one row of 5/10 um nfet_01v8_lvt fingers in the same
order with end dummies, and the second-stage device xgain is a 5/10 um
nfet_01v8_lvt, which runs at the load's current density. With nfet_01v8
devices there, the load put out1 at 0.59 V at fs while the pair's common
source sat at 0.68 V, which left the pair 0.09 V, and comparator_offset
read 2.82 mV sigma (failure note 38). The tail's 32 fingers of 4/2 um
stand in two rows of 16, one above and one below the pair, each in its own
well on VDD. The bias chain, the second stage and the output inverters sit
in the NMOS and PMOS rows at the top and bottom, and every met2 line runs
only as far as its connections, which keeps the bias nets away from the
logic nets (failure note 30).

The comparator's own row, cmp_offset, finds the trip point of the drawn
block alone on a bench bias by operating points and then a dc sweep of
1 uV steps, and withholds the figure if any point came from ngspice's
transient fallback. It reads 1.32 mV to 1.33 mV at tt, ss_cold and ff_hot
(CI run, extracted block), and comparator_offset in the macro reads
1.36 mV at tt, the only corner at which signoff runs that row's samples.
At fs, where the first design failed, the project row comparator_offset_fs
reads 1.38 mV in the same run. The extraction of the same run puts 188 fF on cs, mostly
the pair's own well, against the 20 fF that the schematic estimated.

17.4 Buffer
-----------

.. image:: maavr_buf.png

The buffer's input pair is one row of 10/10 um lvt fingers in the order D
A A B B B B A A D in one n-well on VDD, with A the fb side and B the inp
side. Each side's drains lie between two of its own gates, so the end
dummies sit on cs, which both sides share (failure note 34). The line of
the inp gates, which is VREF, runs nearest the pair beside the vdd line,
away from the lines that swing at a BUF_EN edge (failure note 36). The
mirror load is one row in the order D A B B A D in 10 um fingers. The 32 res_high_po legs of Rz stand side by side at
the left with a dummy leg at each end, and the 53 by 53 um MIM capacitor
sits between them and the second stage, so n1 and n2 stay short. n1 is on
the capacitor's met3 plate and the string's end on its met4 plate. out and
fb are separate pins of the block. In the macro they are the pins
VREF_BUF and VREF_BUF_SENSE, which maavr_top joins. The natives of the follower
carry the core's native layers and HVI cover.

The buffer's own row, buf_block_phase_margin, opens the loop of the drawn
buffer alone between out and fb at 50 pF and no load on a bench bias. The
extraction adds 238 fF between n1 and the capacitor's far plate beside its
5.6 pF, which lowers the unity-gain frequency by about 2.5 % and raises the
margin by about half a degree against the schematic. Magic counts the met4
over the met3 plate through the capacitor's top plate, so the extracted
margin may read slightly high.

17.5 Views
----------

The macro ships the views below. The GDS and LEF files are build output,
written by ``make build`` from the committed scripts, and are not kept in
the repository.

==========================  ====================================================
View                        Files
==========================  ====================================================
SPICE                       spice/maavr_bias.spice, maavr_core.spice,
                            maavr_cmp.spice and maavr_buf.spice of the blocks,
                            maavr_macro.spice of the hard block and
                            maavr_top.spice, the macro with the chip's ties
GDS                         build/gds/CELL.gds of each analog block, from
                            layout/CELL.py, and build/gds/maavr_macro.gds of
                            the hard block, from layout/maavr_top.py
LEF                         build/lef/CELL.lef of each analog block and
                            build/lef/maavr_macro.lef of the hard block, from
                            scripts/write_lef.sh
Logic                       rtl/maavr_trim.sv, soft IP, and its routed result
                            from the stock OpenROAD flow (``make flow``)
Model                       model/maavr_model.sv with model/maavr_corners.svh
==========================  ====================================================

17.6 Macro
----------

The hard block maavr_macro measures 517.64 um by 111.67 um, 57,805 um2
from the area that signoff prints. The four blocks take 48,985 um2, so the
wires and the ring add 18.0 %, within the plan's budget of 20 %.

.. image:: maavr_macro.png

layout/maavr_top.py places the blocks as subcells, 3 um apart. The core is
mirrored, so its code lines leave at the top left and its mirror bank lies
under the bias, which sits over the core's right part. The buffer and the
comparator follow to the right. The script finds each block's pins from
their labels, lands a via stack on each pin where its vias clear every
block shape above, and joins the pins by straight met3 and met4 runs.
Horizontal runs are met4 and drops are met3, or met4 where no met4 run
crosses them. The VSS ring (outer) and the VDD ring (inner) are met5, 1.6
um wide, over the blocks' edges, and every block's supply pin is tied to
them by a via stack and a met4 drop. The buffer's supply is kept apart as
VDD_BUF. Before writing the GDS the script checks that every top-level
shape clears the other nets and every block shape but its own pins, and
stops with the place where it does not. DRC, LVS, extraction and the LEF
are judged by signoff/maavr_macro.toml.

VREF runs from the core up to one met4 run at y = 66 um, which drops onto
the buffer's inp line and the comparator's inn line, and a second drop
takes it to its pin. pgate runs along the bias's own line at y = 95.67 um
on met4, with drops to the core, the buffer and the comparator's pgate pad.
Both stay clear of the code lines, which rise straight from the core at x
= 4.3 um to 53.9 um, and of CMP_EN, which rises from the comparator at
x = 494.8 um. No top-level wire of VREF or pgate crosses a code line or
CMP_EN, so no shield is needed.

The pins are listed in the following table. Every pin is labelled on its
metal at the macro's edge.

================  =====  ======  ====================================
Pin               Layer  Edge    Position
================  =====  ======  ====================================
VSS               met5   ring    outer ring, 0 um to 1.6 um in
VDD               met5   ring    inner ring, 3.2 um to 4.8 um in
CODE6 to CODE0    met3   top     x = 4.5 um to 53.7 um, 8.2 um pitch
VDD_BUF           met3   top     x = 330.45 um
CMP_EN            met3   top     x = 494.8 um
CMP_OUT           met3   top     x = 503.55 um
VREF              met3   bottom  x = 100.0 um
VREF_BUF          met3   bottom  x = 335.26 um
VREF_BUF_SENSE    met3   bottom  x = 340.26 um
BUF_EN            met3   bottom  x = 390.26 um
VTRIM             met3   bottom  x = 477.5 um
================  =====  ======  ====================================

The tie pairs are VDD_BUF with VDD and VREF_BUF_SENSE with VREF_BUF. The
sense pin lies 5 um from VREF_BUF, so the chip can run the pair side by
side to the load.

``make wire-caps`` extracts the macro and each block alone with signoff and
takes each block's own capacitance from the macro's, net by net and
between pairs of nets (scripts/wire_caps.py), so the figures are those of
the top-level wires with the blocks' fringes to them. The plan's budgets
are at most 150 fF on VREF and under 1 fF from a code line or CMP_EN to
VREF or pgate, and the target fails when one is missed. The figures below
come from that target in the clean-clone CI run, on the extracted layouts.

==============  ==================  =================================================
Net             Wire                Coupling to CODE0 to CODE6 and CMP_EN
==============  ==================  =================================================
VREF            34.31 fF            0.00 fF each
pgate           28.46 fF            0.00 fF each
ngate           9.43 fF
VTRIM           7.46 fF
VREF_BUF        3.03 fF
VREF_BUF_SENSE  10.12 fF
CODE0 to CODE6  3.14 fF to 4.17 fF
CMP_EN          2.98 fF
==============  ==================  =================================================

Magic extracts no coupling between VREF or pgate and any code line or
CMP_EN, because the closest of them lie tens of micrometres apart. The
estimated wire loads that spice/maavr_top.spice carried before the macro
was drawn were 80 fF on VREF and 60 fF on pgate.

signoff/maavr_macro.toml signs the macro off with the kit's KLayout deck
and Magic's full rules, LVS against spice/maavr_macro.spice with the
blocks' schematics, extraction, its LEF and one row on the whole block,
macro_startup: VREF_BUF within 1 % of the steady VREF after a 10 us supply
ramp with BUF_EN high, at the five corners, at most 500 us. The start-up
crosses every block and every wire between them. A planted fault in the top
script lands VREF and VTRIM on each other's comparator input, which LVS
catches.

18 Crossings
============

Each block's shortest bench was run once outside CI at crossings of the
specification's ranges. The crossings of passives against transistors and
the kit's skew corners at the trim point are held by benches/crossings.toml,
which includes signoff/maavr.toml and adds the corners in the following
table. The mid-point skew corners are named apart from the sign-off's sf
and fs, which sit at the supply and temperature ends (section 19).

=======  =======  =====================  ======  ===========
Corner   Process  Resistors, capacitors  Supply  Temperature
=======  =======  =====================  ======  ===========
ss_low   ss       low                    1.4 V   0 C
ff_high  ff       high                   1.8 V   70 C
sf_mid   sf       typical                1.6 V   27 C
fs_mid   fs       typical                1.6 V   27 C
=======  =======  =====================  ======  ===========

``make crossings`` runs benches/crossings.py, which calls ``signoff sim``
for each bench and corner and writes build/crossings/summary.txt. The dac
bench runs once without mismatch and once with 20 mismatch samples, both at
27 C, where the trim rows are judged. The startup and cmp benches run
without mismatch at the corner's own temperature. The figures below come
from one run of ``make crossings`` on 20c8a77, on the extracted blocks
joined by the estimated wires that stood before the macro was drawn, with
the target at 0.447 V (about 10 minutes on 4 cores). It was not run again
on the drawn macro.

===================================  ==========  ==========
Figure                               ss_low      ff_high
===================================  ==========  ==========
VREF at the reset code, 27 C         0.4377 V    0.4569 V
Largest step, 27 C                   1.38 mV     1.36 mV
Smallest step, 27 C                  0.29 mV     0.29 mV
Cover, 27 C                          22.2 mV     25.2 mV
Largest step, 20 samples, 27 C       1.59 mV     1.58 mV
Smallest step, 20 samples, 27 C      0.109 mV    0.107 mV
Cover, 20 samples, 27 C              20.6 mV     23.9 mV
Overlap, 20 samples, 27 C            6.72 mV     6.68 mV
Settling after the 10 us ramp        88.1 us     29.3 us
Settling from zero current           47.6 us     20.8 us
Bias current at 2 ms                 106.1 nA    90.3 nA
Start-up device current              0.0014 nA   0.76 nA
Comparator tail margin               328 mV      1004 mV
Comparator decision at 0.1 mV        20.1 us     20.2 us
VREF kick at comparator enable       27.5 mV     33.0 mV
===================================  ==========  ==========

Every row that these benches hold was met at both crossings: trim_step,
trim_monotone, trim_range and trim_overlap over 20 samples, range_shift
(29.67 mV at ss_low, 29.44 mV at ff_high), and startup, startup_zero,
startup_bias, startup_device and startup_overshoot. The start-up device was
widened to 0.63 um for the start of the drawn bias at ff_hot, and draws
0.76 nA at ff_high (failure note 27). The comparator's decision of a
0.1 mV step takes about 20 us at both crossings with the lvt load, against
14.5 us and 11.9 us with the nfet_01v8 load of the previous landing, and
the trim logic decides every trial at least 40 us after setting it. The
comparator's offset over 30 samples was not run at these two crossings.

At the mid-point skew corners the trim was run whole. The dac bench gives
a cover of 8.45 mV at sf_mid and 5.68 mV at fs_mid without mismatch, and
7.18 mV and 4.06 mV at worst over 20 samples. The system bench trims sf_mid
to range 0 at code 7 and fs_mid to range 1 at code 46, both on their
reference codes, with errors of 0.058 % and 0.017 %. The mission bench
then gives a tempco after trim of 130.6 ppm/C and 129.7 ppm/C, which meet
the row tempco and miss only its stretch of 100 ppm/C.

The buffer's loop bench ran at 2 pF and 50 pF with no load at all four
crossings, and its load-step bench at 50 pF at ss_low and ff_high, with the
figures below. The loads of 1 uA were not run there.

===============================  ===========  ===========  ===========  ===========
Figure                           ss_low       ff_high      sf_mid       fs_mid
===============================  ===========  ===========  ===========  ===========
Phase margin, 50 pF              61.5 deg     73.1 deg     70.4 deg     64.5 deg
Phase margin, 2 pF               98.3 deg     110.5 deg    108.5 deg    100.2 deg
Gain margin, 2 pF                34.2 dB      28.4 dB      28.2 dB      34.4 dB
Unity-gain frequency, 50 pF      3.88 kHz     3.50 kHz     4.36 kHz     3.07 kHz
Load-step recovery, 50 pF        319 us       277 us       not run      not run
Load regulation, 0 to 1 uA       0.007 mV     0.009 mV     not run      not run
===============================  ===========  ===========  ===========  ===========

Every buffer row run there was met. The gain margin at 50 pF is 48.9 dB or
more at every crossing.

19 Skew process corners
=======================

The kit's skew corners sf and fs move the thresholds of nfet_01v8 and the
native apart by about twice what ss and ff do (vth0 shifts of 27 mV and
58 mV, against 15 mV and 27 mV), so the output at a fixed code moves by
about 26 mV either way. signoff/maavr.toml holds them as corners of its
own beside the specification's three, sf at 1.4 V and 0 C with high
passives and fs at 1.8 V and 70 C with low passives. Every row that names
no corners is judged there. The locked trim rows name tt, ss_cold and
ff_hot only, so project rows repeat them at sf and fs with the same
figures, limits, samples and temperature (design review RV15). Parts at
these process points are trimmed like any other, sf in range 0 and fs in
range 1. The figures at both corners are given below, on the extracted
macro (dac bench at 27 C without mismatch, the other figures from the
clean-clone CI run).

=======================================  =======================  =======================
Figure                                   sf                       fs
=======================================  =======================  =======================
Range 0, 27 C (dac)                      0.43729 V to 0.47426 V   0.38746 V to 0.42476 V
Range 1, 27 C (dac)                      0.46670 V to 0.50364 V   0.41716 V to 0.45442 V
Cover of the union, no mismatch (dac)    9.71 mV                  7.42 mV
Cover, 20 samples (trim_range_skew)      8.10 mV to 11.53 mV      5.77 mV to 8.50 mV
Range and code after trim, 20 samples    range 0, codes 6 to 13   range 1, codes 36 to 51
Error after trim (trim_error_skew)       0.72 % at most           0.78 % at most
Largest step (trim_step_skew)            1.53 mV                  1.54 mV
Tempco after trim (mission, tempco)      126.1 ppm/C              127.8 ppm/C
Line after trim (mission, line)          0.34 %/V                 0.39 %/V
=======================================  =======================  =======================

At sf the target lies in range 0, 9.7 mV above its code 0, and at fs in
range 1, 7.4 mV below its code 63. The tempco after trim at both corners
meets the 180 ppm/C of the row tempco but lies far above the 10.7 ppm/C of
tt, because the trim adds a PTAT term that grows with the trim and the skew
corners tilt the two thresholds' slopes as well. In the previous landing,
with one 6-bit range, every search at sf ended on code 0 and at fs on code
63 (at 1.6 V and 27 C), and the tester rejected such parts.

19.1 Width of one range
-----------------------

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

Range 0 of the present design spans 37.13 mV at tt, 36.97 mV at sf and
37.30 mV at fs on the dac bench (section 5.1), 7 % to 8 % under its ideal
figure. At a fixed code the output at sf lies 49.8 mV above the output at
fs, so one range that covers both corners would need a span of at least
50 mV before mismatch and the comparator's offset. The widest span that 64
monotone codes with a step of at most 2 mV allow under this law is 46.6 mV,
or 43.7 mV if the step must also hold at 70 C, and segment weights above
binary, with every carry step at the 2 mV limit, raise it only to about
50 mV at 27 C. The range bit therefore adds a second curve, moved up by
the M2 share, in place of a wider single range.

19.2 Why one range bit
----------------------

Two ranges give a union from 35.2 mV below to 31.4 mV above the target at
tt (section 5.1), which holds the 26 mV of the skew corners with the
mismatch and a margin on each side, and the CI run's cover is at least
5.77 mV at every corner and sample. A second range bit would widen the
union further, but the parts that it would add could not meet the tempco.
A threshold shift that leaves the slopes alone is trimmed by a PTAT term of
7.45 ppm/C for each millivolt of trim on 0.447 V, and with the bowl of tt
it reaches 180 ppm/C at +23.1 mV or -25.2 mV of trim (design review RV16).
The long record of section 7.1 shows the same limit: under the kit's global
spread with pure shifts, 63 of 10,000 draws fail the tempco while only 10
fall outside the union. No second range bit was added.

19.3 Yield under the kit's global spread
----------------------------------------

The kit's model files list a global threshold spread of 6 mV sigma for
nfet_01v8 and 6 mV times 1.37 for the native, which ngspice leaves at zero.
Taken as independent, they put 10.2 mV of sigma on VREF. In the model's
long record at tt with that spread added (section 7.1), 10 of 10,000 draws
end in range 0 at code 0 or in range 1 at code 63 and are rejected at
trim, a yield on the trim of 99.90 % against the target of 99.7 %. Every
draw that the tester accepts lies within 1.251 % of the target after trim.
With the tempco judged, the yield is 99.90 % with the slopes interpolated
towards the sf and fs fits and 99.37 % with pure threshold shifts, under
the target. The previous landing, with one 6-bit range, rejected 829 draws
of its record at trim (91.71 %).

20 Known limits
===============

The limits of this landing that a user of the macro must know are listed
below.

- VREF itself is unbuffered. Its output resistance is about UT/I, near
  300 kOhm, so a load that draws more than about 0.5 nA must use VREF_BUF
  (section 12).
- The buffer's offset is not trimmed. Its systematic part of 0.19 mV to
  0.24 mV and its mismatch, 0.77 mV to 0.80 mV sigma, add to the error
  after trim on VREF_BUF.
- The buffer draws 103 nA at tt, over the plan's budget of 100 nA, and the
  macro with BUF_EN high draws 0.929 uW at tt, 1.8 V and 27 C, against the
  1 uW headline.
- A step of 1 uA on VREF_BUF with 100 ns edges dips it by 73 mV to 111 mV
  for tens of microseconds, because the loop cannot follow the edge. It
  returns within 0.45 mV in 376 us at worst (ss_cold, 50 pF).
- Each BUF_EN edge moves VREF for about 3 us, through the drawn pair's
  contacts and wiring to cs, fb and n1, by up to 1.86 mV with 50 pF on
  VREF_BUF (BUF_EN falling at ff_hot) and more with a lighter load. BUF_EN
  must therefore be held at one level during the trim (section 6) and
  should not change while the slow ADC converts on VREF.
- The enable times of section 12.4 hold for BUF_EN raised 600 us after the
  supply ramp. A buffer held off for longer can take several times longer
  to enable at the slow corner.
- With BUF_EN high, VREF takes the supply at 1 kHz at -52.6 dB at sf,
  against about -56 dB before the buffer's wells were put on VDD (section
  12.5).
- The tempco after trim grows with the trim. At sf and fs it reads
  126.1 ppm/C and 127.8 ppm/C, within the 180 ppm/C of the row but over the
  stretch of 100 ppm/C (section 19). Under the kit's global spread with pure
  threshold shifts, the yield with the tempco judged is 99.37 %, under the
  99.7 % target, because 63 of 10,000 draws miss 180 ppm/C (section 7.1).
  With the slopes interpolated towards the skew corners' fits it is
  99.90 %.
- The model's tempco after trim differs from the transistors' by up to
  12.7 ppm/C (sf, range 0 at code 16), a figure that the model bench prints
  and no row judges (section 14). The yield record takes its tempco from
  the model.
- Node a carries 10.96 pF to 11.66 pF at code 63 of range 0 on the
  extracted core, over the plan's budget of 10 pF (stretch row
  node_a_budget). The searches, the range settling and start-up hold with
  it at every corner.
- The trim logic is soft IP outside the hard block. The chip team places
  and routes maavr_trim with its always-on logic and routes CODE[6:0],
  CMP_EN and CMP_OUT to the macro's top edge.
- The macro's VDD and VSS ring is met5, so the chip's met5 straps must
  connect to it or keep clear of it.
- The start-up device draws 0.76 nA once running at the crossing ff_high
  (section 18), against the 1 nA of startup_device, because it was widened
  to 0.63 um for the start of the drawn bias at ff_hot.
- The noise figures are estimates from .noise, because ngspice's devices
  are silent in a transient run.
- A slip of the fine segments that moves the model by under 2 mV is not
  caught by the model bench, and a buffer without its nulling resistor is
  caught by only 2.2 deg of phase margin (design review, sections 2 and 3).
- Near its trip point the comparator can show two DC solutions a few
  microvolts apart. The cmp bench confirms every decision taken at an
  operating point that needed ngspice's transient fallback by a dc sweep
  from the last point that converged directly, and withholds the offset of
  a sample whose decision it cannot confirm.
