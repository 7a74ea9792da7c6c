=====================
Maavr design review
=====================

1 Findings
==========

The plan was broken by hand calculation from the kit's model cards before any
block was designed. The table below keeps each finding with its failing case,
its severity, the fix that the design carries and the bench or run that covers
it. Cases R1 and R2 came from a second reading of the plan, RV1 to RV8
from a review of the first landing and of the plan for the layout, the model
and the flow, RV9 to RV14 from a review of the plan for the output
buffer and the drawn blocks, RV15 to RV18 from a review of the plan for the
trim range over the kit's process spread, RV19 from a review of the
buffer's landing, RV17 from a review of the plan for the drawn macro, and
RV20 from a reading of the datasheet against the benches and the logic.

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
     - maavr_core is drawn by layout/maavr_core.py and has its layout key in
       signoff/maavr.toml, so every bench simulates its extraction.
     - signoff/maavr_core.toml (DRC, LVS, PEX, row core_step), mission
       bench on the extracted core.
   * - RV1
     - sf and fs at 1.6 V, 27 C: the output at code 20 is 0.4748 V and
       0.4239 V, outside the trim range, and the search ends at code 0 or
       63.
     - medium
     - None within the specification's trim. A step of at most 2 mV at
       code 0 limits the span of 64 codes to about 46 mV, against about
       52 mV to 63 mV needed. Such parts are rejected at trim.
     - ``make crossings`` (benches/crossings.toml, corners sf and fs),
       and the trim yield under the kit's global threshold spread from the
       model's long record (``make trim-yield``), both in the datasheet.
   * - RV2
     - Node a carries M2 and every switched native gate, and its
       capacitance had no figure.
     - medium
     - Measured on the extracted core: 11.3 pF at code 20 and 12.8 pF at
       code 63 at tt, over the plan's 10 pF budget. trim_search and the
       start-up rows hold with it.
     - nodecap bench (stretch row node_a_budget) and the system bench's
       overdrive_min_mv on the extracted core at every corner.
   * - RV3
     - The row model_agreement has no ``at``, so a comparison at 27 C only
       passes a temperature term of the wrong sign.
     - high
     - The model is compared on all 64 codes at each corner's own supply
       and temperature, with a project row at code 20 over both sweeps.
     - model bench at every corner: row model_agreement on all 64 codes
       at the corner's own supply and temperature, project row
       model_sweep at code 20 over 0 C to 70 C and 1.4 V to 1.8 V.
   * - RV4
     - With the core extracted, a slip patched into the schematic alone
       never reaches a simulated figure.
     - medium
     - The model's fault is made consistently in the schematic and the
       layout script, or in a block that stays schematic.
     - Fault tests/faults/model_segments_swapped.patch (code bits 4 and 5
       drive each other's gate lines in the schematic and the layout
       script), which fails model_agreement. Smaller slips are listed in
       section 2 as known misses.
   * - RV5
     - ``set_timing_derate -early 0.95 -late 1.05`` stops OpenSTA with
       Error 110, so the flow stops at floorplan.
     - high
     - The derate is written as two commands.
     - flow bench (flow/run.sh, flow/constraint.sdc), rows logic_route
       and the four slack rows.
   * - RV6
     - The output noise and output resistance have no bench, and a 10 nA
       load moves VREF by about 3 mV.
     - medium
     - A .noise deck and a 10 nA load-step deck, each a project row at
       every corner.
     - noise bench (row output_noise) and load bench (row
       output_resistance) at every corner.
   * - RV7
     - A native dummy with its gate on VSS and one diffusion on VSS
       conducts more than an on unit and loads VREF.
     - medium
     - Both diffusions of every dummy sit on the net of the strip beside
       it (VDD, d1 or VREF), and the schematic lists each dummy.
     - LVS in signoff/maavr_core.toml, dac bench on the extracted core.
   * - RV8
     - power_uw leaves out the trim logic, which d_cosim runs without
       current.
     - low
     - The routed netlist's leakage at tt is given beside power_uw.
     - flow bench's leakage_nw at tt, quoted beside power_uw in the
       datasheet.
   * - RV9
     - A PMOS common-source output fed by the lvt pair's NMOS-loaded first
       stage cannot turn its device down at 1.8 V, and a flipped voltage
       follower alone is a level shifter.
     - high
     - lvt pair over an NMOS mirror, NMOS common-source second stage with a
       PMOS current-source load, native follower from VDD into VREF_BUF,
       with the two headroom cases written beside the devices before the
       first simulation.
     - buf_line, buf_psrr and buf_trim_error at every corner; the hand
       cases in spice/maavr_buf.spice.
   * - RV10
     - At under 100 nA, 45 deg at 50 pF caps the unity-gain frequency near
       the follower's pole of about 4.7 kHz, too slow for enable and
       load-step budgets of 100 us and 200 us.
     - high
     - Time budgets of 500 us from that relation, with the unity-gain
       frequency printed. The second stage runs above the tail current, and
       the output sink is a scaled copy of the second stage that sinks more
       while VREF_BUF sits above VREF.
     - buf_enable, buf_startup and buf_settle at every corner, ugf_hz
       printed by the loop bench.
   * - RV11
     - With the feedback inside the cell, the stability bench has no net to
       break in the netlist that signoff simulates.
     - medium
     - Port fb on maavr_buf, tied to out in maavr_top. The loop bench opens
       the loop between out and fb by a voltage and a current injection.
     - buf_phase_margin and buf_gain_margin at every corner and load.
   * - RV12
     - Faults that edit only a schematic go blind once their blocks are
       drawn.
     - medium
     - The start-up and compensation faults edit the layout scripts as well
       as the schematics, and rebuild the block's GDS before the run. They
       keep their rows and are never moved to LVS.
     - the start-up fault (startup_bias) and the compensation fault
       (buf_phase_margin) of signoff/maavr.toml, and the same two in
       signoff/maavr_bias.toml (bias_current) and signoff/maavr_buf.toml
       (buf_block_phase_margin).
   * - RV13
     - The buffer's offset is not trimmed, and a pair of the comparator's
       size with its mirror load gives about 1.24 mV against a budget of
       1.2 mV.
     - medium
     - Pair of 400 um2 a side and mirror load of 200 um2 a side. The
       fallback of a switch at the comparator's input was not needed.
     - buf_offset (30 samples at every corner), buf_trim_error (20 samples
       at every corner), ``make trim-yield``.
   * - RV14
     - A 2 mV model row on VREF_BUF = VREF + Vos - Rout*Iload could not
       fail, since both terms are under 0.5 mV.
     - medium
     - No row. The model bench prints its difference from the transistors
       at 0.5 uA and at 0 C and 70 C.
     - model bench figures buf_error_mv, buf_vos_mv and buf_rout_ohm,
       quoted in the datasheet; model_agreement on VREF unchanged.
   * - RV15
     - The skew corners never judge the locked trim rows, which name
       tt, ss_cold and ff_hot, so sf parts could all end on range 0,
       code 0 while CI passed.
     - high
     - sf and fs are corners of signoff/maavr.toml, and project rows
       repeat the locked trim rows there with the same figures, limits,
       samples and temperature.
     - trim_error_skew, trim_search_skew, trim_step_skew,
       trim_monotone_skew and trim_range_skew (20 samples at sf and fs),
       buf_trim_error_skew, trim_overlap (20 samples at every corner).
   * - RV16
     - A yield record of pure threshold shifts caps the yield with the
       tempco judged near 98 %, and a wider union would buy only parts
       whose tempco fails.
     - high
     - Two ranges, from 35 mV below to 31 mV above the target at tt, no
       second range bit. ``make trim-yield`` prints the yield on the trim
       and the yield with the tempco judged under both slope models.
     - ``make trim-yield`` (datasheet section 7.1), the tempco rows at sf
       and fs.
   * - RV17
     - Once the top is drawn, a planted fault that rebuilds only its
       block's GDS never reaches the macro's flat extraction, which holds
       copies of the blocks from the last run of the top script, and an
       LVS schematic of the top with ideal wire capacitors cannot match.
     - high
     - Every fault that edits a block's layout script builds
       build/gds/maavr_macro.gds with ``make --always-make``, whose rule
       depends on every block's script and GDS. The drawn block,
       maavr_macro, has VDD_BUF and VREF_BUF_SENSE as pins, its schematic
       holds no capacitor, and maavr_top ties the two pairs. Every bench
       reads the one extraction, the loop bench opening the loop between
       VREF_BUF and VREF_BUF_SENSE outside the macro.
     - The planted faults of signoff/maavr.toml and of the block
       configurations, each run once on the drawn macro before the
       configuration was committed (faults checks of ``signoff run
       --only faults``), and signoff/maavr_macro.toml with its own fault
       on the top script (section 4).
   * - RV18
     - Range 1 at code 0 counted as a trim failure would reject about 5 %
       of parts that are trimmed within one step.
     - medium
     - A trim failure is range 0 at code 0 or range 1 at code 63 only, in
       the tester procedure, the system bench (trim_failure) and the yield
       record's pass rule.
     - ``make trim-yield``, tests/test_trimrun.py and
       tests/test_trim_yield.py, datasheet section 6.
   * - RV19
     - Benches read device names and inner nets that an extraction does
       not keep: the comparator bench's tail, stage-2 and bias devices, the
       noise benches' sums over the bias resistors' noise and the start-up
       bench's nsrc.
     - high
     - The comparator bench reads copies of one tail finger, one stage-2
       source and xb0, driven by ideal followers of the labelled nets cs,
       pb, pc, out2, bd and pgate. The noise benches read the resistors'
       part from a copy of the bias string that puts its noise current into
       nsrc in a run of its own. nsrc is labelled in maavr_bias. Every row
       read the same figure before and after the change on the schematic.
     - comparator_offset, output_noise, buf_noise, buf_psrr and
       startup_bias on the extracted blocks.
   * - RV20
     - The datasheet gave the BUF_EN kick without its 50 pF load and the
       enable times without their 600 us delay, and did not describe
       CODE_LOAD after a search.
     - low
     - Statements narrowed.
     - Not run, read from the buf_enable deck and the trim logic.

2 Known misses of the model bench
=================================

The model carries the drawn unit counts, so a wrong segment shows as a
model error, but the bench anchors the model at the reset code (range 0,
code 57) and fits the slope m from the single-bit codes, which absorbs part
of a small slip. The slips below stay under the 2 mV of model_agreement and
are not caught by any planted fault.

.. list-table::
   :header-rows: 1
   :widths: 40 22 38

   * - Slip, made in the schematic and the layout script alike
     - error_mv
     - Source of the figure
   * - Code bits 0 and 1 drive each other's gate lines
       (tests/cases/model_fine_segments_swapped.patch)
     - 1.51 mV (ss_cold) to 1.66 mV (sf)
     - ``signoff sim`` of the model bench at the five corners on a
       patched copy of 1a3208c, extracted core, every code of both ranges
   * - Segment 0 left open
     - about 1.5 mV
     - hand estimate of the plan, not run
   * - Segment 5 drawn with 32 units
     - about 0.5 mV
     - hand estimate of the plan, not run
   * - Base of 16 units
     - about 0.9 mV
     - hand estimate of the plan, not run

The planted fault swaps the gate lines of code bits 4 and 5 and moves
error_mv to 11.04 mV to 11.38 mV at the five corners (the faults check of
the clean-clone CI run, extracted core). The planted range fault, the
share's gates on g5, is caught by range_shift rather than by this bench. The dac bench was not run on the slips of the
table.

3 Known misses of the compensation fault
========================================

The planted compensation fault runs the nulling resistor and Cc from the
VREF_BUF pin to n1 instead of from n2, and buf_phase_margin catches it at
50 pF with no load at every corner, where the bench withholds the margins
because the open-loop phase leads its DC value by 81 deg to 99 deg, the
mark of an open-loop pole in the right half plane, and the row reads as not
measured (``signoff sim`` of the loop bench on a patched
copy, extracted core). The slips below were run in the same way.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slip in spice/maavr_buf.spice
     - Worst phase margin
     - Caught
   * - Nulling resistor left out, Cc straight from n2 to n1
     - 42.8 deg (ff_hot, 50 pF, no load)
     - yes, by 2.2 deg only, so it was not chosen as the planted fault
   * - Cc on the mirror node instead of n1
     - open-loop pole in the right half plane, margins withheld at every
       corner and load
     - yes, as not measured
   * - Cc drawn 100 times too small
     - -33 deg (ff_hot, 50 pF, no load)
     - yes


4 Netlists that the benches simulate
====================================

Before signoff/maavr.toml listed the drawn macro, one bench was run on a
copy of the configuration that listed maavr_macro with its layout key
beside the four blocks with theirs (``signoff sim`` of the start-up bench
at tt). signoff then configured two netlists, the macro's and the bias's.
Every instance of maavr_macro, reached through maavr_top or placed by the
deck, simulated the macro's one flat extraction, in which the blocks and
the wires between them are all extracted together, and the blocks' own
extractions were used only where a deck places a block by itself (the
start-up bench's copy of maavr_bias). A listed parent therefore hides its
children's layouts inside it and leaves them to the decks that place them
alone. In the flat extraction an inner net of a block is named with its
instance, as xbias_nsrc, and signoff rewrites a probe written as in the
schematic, v(xm.xbias.nsrc), only on an instance of a listed cell that the
deck places itself. Through maavr_top's xm the same probe is left as
written and finds nothing (failure note 43), so every bench that reads an
inner net places maavr_macro itself.

The planted top-script fault, tests/faults/top_cmp_inputs_swapped.patch,
lands VREF on the comparator's inp line and VTRIM on its inn line, the two
adjacent lines of the block swapped at its pins, and LVS of
signoff/maavr_macro.toml refuses it.
