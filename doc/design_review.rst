=====================
Maavr design review
=====================

1 Findings
==========

The plan was broken by hand calculation from the kit's model cards before any
block was designed. The table below keeps each finding with its failing case,
its severity, the fix that the design carries and the bench or run that covers
it. Cases R1 and R2 came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss_cold, 1.4 V, 0 C: a pfet_01v8 input pair with the common mode at
       0.45 V needs 1.45 V to 1.65 V of supply.
     - high
     - pfet_01v8_lvt input pair with its well on the common source, each
       device 180 um2.
     - cmp bench at every corner (tail_vsd_mv), system bench at ss_cold.
   * - DR2
     - tt: with the output forced to 0.45 V the bias term is too large and
       the tempco is near 250 ppm/C.
     - high
     - Output level taken from a tempco sweep against level, moved by the
       length of M2 (1.5 um, 2400 um wide, zero slope at 0.449 V).
     - mission bench (row tempco at tt), ``make level-sweep``.
   * - DR3
     - Every corner, 20 samples: 8 um by 0.9 um native units give about 10%
       current sigma, so the 31-to-32 carry fails trim_monotone or trim_step.
     - high
     - Units of 50 um by 0.9 um, binary segments with 33 units in the MSB.
     - dac bench, rows trim_step and trim_monotone, 20 samples at each corner.
   * - DR4
     - ss_cold: an LSB of 4.45% of the base gives 34 mV to 41 mV of span,
       and a target at code 32 leaves 12 mV to 15 mV above it.
     - high
     - LSB at 6% of the base (17 units), target at the tt output of the
       logarithmic centre code 20.
     - dac bench, row trim_range, 20 samples at each corner.
   * - DR5
     - Any corner: judged against the code nearest the target, a 1.2 mV
       offset sigma fails trim_search in most samples.
     - high
     - The correct code is the search run on the same sample's comparator
       decisions at DC, and a decision under 0.1 mV of overdrive may go
       either way. An unknown cmp_out at a sampling edge fails the run.
     - system bench, row trim_search, 20 samples at each corner.
   * - DR6
     - Power-up with no tester: a cmp_en flop that wakes set keeps the
       comparator on (5.4 uW at 1.8 V).
     - high
     - RST_N clears cmp_en and the search state asynchronously. The power
       bench runs the logic through its reset and never ties en.
     - power bench with the logic in d_cosim, Icarus reset test.
   * - DR7
     - ss_cold: a search that starts 80 us after the ramp decides its MSB on
       a rising output.
     - medium
     - The tester waits 500 us (25 clocks) after the supply settles.
     - system bench timing (TRIM_START on clock edge 26).
   * - DR8
     - Any corner: a dead bias lets VREF creep up on leakage and still report
       settling.
     - medium
     - Settling against the output at the end of a 2 ms run, and no figure
       unless the bias current is at least half its design value. A start
       from the zero-current state.
     - startup bench at every corner.
   * - DR9
     - ss_cold: 10 um long M2 and M3 put 23 pF to 58 pF on node a.
     - medium
     - M2 at 1.5 um. M3 copies the bias diode instead of M2, so node a
       carries one wide gate only.
     - startup bench at ss_cold.
   * - R1
     - Field power-up with CLK static: ordinary clocked logic keeps a random
       code and a set cmp_en.
     - high
     - RST_N acts asynchronously and sets the code to 20. CODE_LOAD captures
       CODE_IN on its own edge without CLK.
     - power bench (CLK static, reset, code load), Icarus tests.
   * - R2
     - Tempco and line rows judged on the schematic core, and no DRC or LVS
       gate for the drawn core.
     - high
     - Not built yet. The core's layout, its configuration of kind analog
       and the extracted mission bench stand in signoff/pending.
     - pending
