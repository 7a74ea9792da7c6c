# Maavr

Maavr is a trimmed voltage reference macro on SKY130 for the always-on domain of a sensor chip. It gives about 0.447 V from the difference between the thresholds of the kit's native nfet_03v3_nvt and a standard nfet_01v8, draws 0.74 uW at 1.8 V, and works from 1.4 V to 1.8 V and from 0 C to 70 C. Loads that draw current take the reference from VREF_BUF, the output of a buffer that BUF_EN enables, which sources up to 1 uA into 2 pF to 50 pF and raises the macro's power to 0.93 uW. The trim code has 7 bits: a 6-bit code of the native width, and a range bit that switches 30 of the 48 fingers of M2 off and moves the whole curve up by about 29.5 mV at tt (hand figure). The code is found in one tester insertion by a search against a target that the tester forces on VTRIM, which decides the range first and then the 6-bit code. The four analog blocks are drawn and placed in one hard block, maavr_macro, with one LEF, and the trim logic is soft IP that the chip team places with its always-on logic. The datasheet is doc/datasheet.rst.

```
 VDD ──┬──────────────────────┬──────────────────┐
       │                      │                  │
 ┌─────┴──────────┐ pgate ┌───┴──────────────────┴─┐
 │ maavr_bias     ├──────►│ maavr_core              │
 │ beta multiplier│ ngate │ PMOS mirrors, M2 diode, ├──► VREF ──► 2 pF
 │ res_high_po    │◄─────►│ range share, native M1  │      │
 │ start-up       │       │ with 6 trim segments, M3│      ├──────────────┐
 └────────────────┘       └────────────▲────────────┘      ▼              ▼
                                       │ CODE[6:0]    ┌──────────┐  ┌──────────┐
                          ┌────────────┴───────────┐  │maavr_cmp │  │maavr_buf │◄── BUF_EN
 CLK, RST_N, TRIM_START ─►│ maavr_trim (SAR, SV)   │◄─┤          │  │ lvt pair,│
 CODE_IN, CODE_LOAD ─────►│                        │  └────▲─────┘  │ native   ├──► VREF_BUF
                          └───────────┬────────────┘       │        │ follower │    2 pF to 50 pF,
                                      └─► cmp_en,       VTRIM       └──────────┘    0 to 1 uA
                                          TRIM_DONE
```

## Results

The figures below come from a clean-clone CI run: `.ci/run` on a clean clone of 7838f8c with the locked files beside it and an empty HOME (1388 s on 8 cores; the earlier clean-clone run of 3c8819a, before the model was refitted on the macro, gave the same figure on every row), with the worst corner in parentheses. The later clean-clone run of 57bac91, after the trim and range settling benches let their time step grow, read the same worst figure on every row but range_settle, whose figure below is from that run. All six configurations ended in SIGNOFF PASS, the lock was compared, and signoff/pending held no row, in both runs. The run of 57bac91 took 4275 s on 8 cores, on a machine where the macro's configuration alone took 121 s against the 46 s of the earlier runs, The clean-clone runs of 7c6c6eb and 392b7ef took 1449 s and 1653 s on 8 cores, and signoff/pending holds the CI time as ci_time, against a budget of 18 minutes. The four analog blocks are drawn and placed in one hard block, maavr_macro, by layout/maavr_top.py, and every transistor bench of signoff/maavr.toml simulates the macro's flat extraction (capacitance only), wires between the blocks included. signoff/maavr.toml adds the kit's skew corners sf (1.4 V, 0 C, high passives) and fs (1.8 V, 70 C, low passives) to the specification's tt, ss_cold and ff_hot. In the Run column, "extracted" is that netlist, "model" the real-number model against it, "Icarus" the trim logic in Icarus and "flow" the stock OpenROAD flow. The signoff tool labels the rows of the cmp and power benches "met on the schematic", because those benches also hold standard cells of the kit (a buffer after cmp_out, the logic's output buffers); its netlists folder of the same run holds the macro as extracted by Magic. Rows with samples use fixed-seed mismatch at each of their corners.

| Row | Limit | Worst | Corners | Run |
|---|---|---|---|---|
| function_tt, error after trim | at most 2 % | 0.147 % (tt) | tt | extracted, logic in d_cosim |
| function, error after trim | at most 2 % | 0.147 % (tt) | all five | extracted, logic in d_cosim |
| trim_error, 20 samples at 27 C | at most 2 % | 0.748 % (ss_cold) | tt, ss_cold, ff_hot | extracted, logic in d_cosim |
| trim_search, 20 samples at 27 C | 0 codes | 0 codes | tt, ss_cold, ff_hot | extracted, logic in d_cosim |
| trim_step | at most 2 mV | 1.54 mV (ss_cold) | tt, ss_cold, ff_hot | extracted |
| trim_monotone | at least 0 mV | 0.194 mV (ff_hot) | tt, ss_cold, ff_hot | extracted |
| trim_range, cover of the union of the ranges | at least 0 mV | 18.0 mV (ss_cold) | tt, ss_cold, ff_hot | extracted |
| comparator_offset, sigma of 30 samples | at most 2 mV | 1.36 mV | tt | extracted |
| tempco, 0 C to 70 C at 1.6 V | at most 180 ppm/C | 127.8 ppm/C (fs) | all five | extracted |
| tempco_stretch | at most 100 ppm/C | 10.7 ppm/C | tt | extracted |
| line, 1.4 V to 1.8 V | at most 6 %/V | 0.388 %/V (fs) | all five | extracted |
| line_stretch | at most 2 %/V | 0.388 %/V (fs) | all five | extracted |
| power at 1.8 V, 27 C | at most 2 uW | 0.737 uW | tt | extracted, logic in d_cosim |
| power_typical | at most 1 uW | 0.737 uW | tt | extracted, logic in d_cosim |
| startup, 10 us ramp into 2 pF | at most 500 us | 83 us (ss_cold) | all five | extracted |
| model_agreement, 128 codes at the corner's point and at 0 C and 70 C | at most 2 mV | 0.534 mV (sf) | all five | model |
| logic_bench | 0 failures | 0 of 8453 checks | once | Icarus, model |
| logic_reset | 0 bits | 0 bits | once | Icarus |
| logic_route | 0 violations | 0 | once | flow |
| logic_setup_slow, logic_setup_fast | at least 0 ns | 15995.5 ns (slow) | slow and fast Liberty | flow |
| logic_hold_slow | at least 0 ns | 1.227 ns | slow Liberty | flow |
| logic_hold_fast | at least 0 ns | 0.240 ns | fast Liberty | flow |
| buf_phase_margin, 2 pF and 50 pF, 0 and 1 uA | at least 45 deg | 62.1 deg (fs, 50 pF, no load) | all five | extracted |
| buf_gain_margin, the same loads | at least 10 dB | 28.6 dB (ff_hot, 2 pF, no load) | all five | extracted |

The project's own rows were met in the same run:

| Row | Limit | Worst |
|---|---|---|
| random_start, random_start_code | at most 2 %, 0 codes | 0.147 %, 0 codes (tt) |
| startup_zero, start from the zero-current state | at most 500 us | 59 us (ss_cold) |
| startup_bias, bias current at 2 ms | at least 45 nA | 75.9 nA (sf) |
| startup_device, start-up device once started | at most 1 nA | 0.31 nA (ff_hot) |
| startup_overshoot | at most 1 mV | 5.3e-7 mV (fs) |
| model_sweep, model at the reset code over both sweeps | at most 2 mV | 0.064 mV (ff_hot, model) |
| output_noise, 0.1 Hz to 10 Hz, estimate from .noise | at most 33 uV rms | 4.53 uV (fs) |
| output_resistance | at most 450 kOhm | 322 kOhm (sf) |

The range bit's project rows were met in the same run. The first five repeat the locked trim rows at sf and fs with the same figures, limits, samples and temperature.

| Row | Limit | Worst | Run |
|---|---|---|---|
| trim_error_skew, 20 samples at 27 C, sf and fs | at most 2 % | 0.779 % (fs) | extracted, logic in d_cosim |
| trim_search_skew, 20 samples at 27 C, sf and fs | 0 codes | 0 codes | extracted, logic in d_cosim |
| trim_step_skew, sf and fs | at most 2 mV | 1.54 mV (fs) | extracted |
| trim_monotone_skew, sf and fs | at least 0 mV | 0.194 mV (sf) | extracted |
| trim_range_skew, cover of the union, sf and fs | at least 0 mV | 5.77 mV (fs) | extracted |
| comparator_offset_fs, sigma of 30 samples at fs | at most 2 mV | 1.38 mV (fs) | extracted |
| trim_overlap, range 0 at code 63 over range 1 at code 0, 20 samples at 27 C at all five corners | at least 4 mV | 6.97 mV (sf) | extracted |
| range_settle, VREF at the decision after a range change | at most 0.1 mV | 0.0006 mV (fs, run of 57bac91) | extracted |
| node_a_range, node a at code 63 of range 0 | at most 12.9 pF | 11.66 pF (fs) | extracted |
| buf_trim_error_skew, VREF_BUF, 20 samples at 27 C, sf and fs | at most 2 % | 0.830 % (fs) | extracted, logic in d_cosim |
| range_shift, rise of range 1 over range 0 at code 0, 27 C, all five corners | 20 mV to 33 mV | 29.41 mV (sf) to 29.69 mV (fs) | extracted |

The buffered mode's project rows, each at all five corners unless stated, were met in the same run. Their figures at each corner are in the datasheet, section 12.

| Row | Limit | Worst | Run |
|---|---|---|---|
| buf_load_regulation, 0 to 1 uA | at most 0.22 mV | 0.009 mV (fs) | extracted |
| buf_settle, 1 uA step and back to 0.45 mV | at most 500 us | 376 us (ss_cold, 50 pF) | extracted |
| buf_offset, sigma of 30 samples, tt, ss_cold and ff_hot | at most 1.2 mV | 0.78 mV (ss_cold) | extracted |
| buf_trim_error, 20 samples at 27 C, tt, ss_cold and ff_hot | at most 2 % | 0.791 % (ss_cold) | extracted, logic in d_cosim |
| buf_tempco, 0 C to 70 C at 1.6 V | at most 180 ppm/C | 127.2 ppm/C (sf) | extracted |
| buf_line, 1.4 V to 1.8 V | at most 6 %/V | 0.383 %/V (fs) | extracted |
| power_buffered, 1.8 V, 27 C, no load, tt | at most 1 uW | 0.929 uW (tt) | extracted, logic in d_cosim |
| buf_off_current, BUF_EN low | at most 1 nA | 0.069 nA (ff_hot) | extracted |
| buf_startup, 10 us ramp into 2 pF | at most 500 us | 215 us (ss_cold) | extracted |
| buf_enable, 50 pF, BUF_EN raised 600 us after the supply ramp | at most 500 us | 132 us (sf) | extracted |
| buf_noise, 0.1 Hz to 10 Hz, estimate from .noise | at most 33 uV rms | 6.70 uV (fs) | extracted |
| buf_psrr, 1 kHz | at most -40 dB | -50.3 dB (ss_cold) | extracted |

Each drawn block is signed off on its own in the same run by its configuration of kind analog: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, extraction, its LEF view (written by `make lef`) and one row on the block alone, with every planted fault caught. The block configurations judge tt, ss_cold and ff_hot. The KLayout deck that signoff runs (sky130A_mr.drc) has no rule licon.15 of the kit, NPC 0.1 um round every poly contact, so `make npc-enclosure` checks that rule on every drawn block and the macro; in the clean-clone CI run of 392b7ef no cell had a fault under it.

| Configuration | Size | Row on the block alone | Worst |
|---|---|---|---|
| signoff/maavr_core.toml | 236.76 um by 75.17 um (was 236.8 by 88.5) | core_step, 20 samples at tt, at most 2 mV | 1.51 mV |
| signoff/maavr_bias.toml | 132.1 um by 33.5 um | bias_current on the core's PMOS half, at least 45 nA | 78.3 nA (ss_cold) |
| signoff/maavr_cmp.toml | 67.75 um by 88.53 um (was 67.8 by 86.0) | cmp_offset, sigma of 30 samples, at most 2 mV | 1.33 mV (ff_hot) |
| signoff/maavr_buf.toml | 207.13 um by 100.25 um | buf_block_phase_margin at 50 pF, at least 45 deg | 82.8 deg (ff_hot) |

The macro has its own configuration of kind analog, signoff/maavr_macro.toml, with the same checks and one row on the whole block at all five corners, macro_startup: VREF_BUF within 1 % of the steady VREF after a 10 us supply ramp with BUF_EN high, at most 500 us, which reads 215 us (ss_cold). The macro measures 517.64 um by 111.67 um (57,805 um2, 18.0 % over the four blocks' 48,985 um2, within the plan's 20 %). `make wire-caps` in the same run gives 34.3 fF of wire on VREF (budget 150 fF) and 28.5 fF on pgate, and no coupling from a code line or CMP_EN to either (budget under 1 fF). VREF and pgate cross no code line or CMP_EN, so no shield is drawn. The datasheet, section 17.6, has the floorplan, the pins with their layers and edges, and every wire's capacitance.

The core's native units are now 26 um wide and its M2 holds the 30-finger range share with its switch, and the comparator's load mirror and second stage are nfet_01v8_lvt (xgain 5/10 um). The stretch row node_a_budget is missed: node a carries 11.66 pF at code 63 of range 0 (fs) against the plan's budget of 10 pF, and the searches, the range settling and start-up above hold with it. The routed trim logic leaks 0.61 nW at tt (flow bench), a bound beside power_uw, because the logic in d_cosim draws no current. All planted faults were caught: five in signoff/maavr.toml (the start-up device's gate on ngate, the reset missing cmp_en, code bits 4 and 5 swapped, the buffer's compensation run from its output pin instead of its second stage, and the M2 range share on segment 5's gate line, caught by range_shift; the four that touch a drawn block are made in its schematic and its layout script alike, and their build remakes every block's GDS and the macro's, so each reaches the macro's extraction), two in signoff/maavr_bias.toml (the start-up fault again and a resistor leg bypassed at its heads, caught by LVS), one in signoff/maavr_buf.toml, one in signoff/maavr_core.toml, and one in signoff/maavr_macro.toml (VREF and VTRIM swapped at the comparator's inputs by the top script, caught by LVS).

Records too long for CI are make targets whose last runs are given in the datasheet. `make trim-yield` runs 10,000 seeded draws of the model at each of the five corners and once more at tt under the kit's global threshold spread. Its record, run by `python3 benches/trim_yield.py` on the 20 system samples at each corner of the run of 7348cdb (the same circuit, before the macro was drawn), gives 99.90 % on the trim under the global spread (10 trim failures, target 99.7 %, against 91.71 % with one 6-bit range), 99.90 % with the tempco judged and the slopes interpolated towards the sf and fs fits, and 99.37 % with the tempco judged under pure threshold shifts, which falls short of the target because 63 draws exceed 180 ppm/C. Every corner's own record gives 100 %, on VREF and on VREF_BUF alike. `make crossings` ran on 20c8a77, before the macro was drawn, and was not run again on it; every row that its runs judged was met except the stretch tempco_stretch at the mid-point skew corners (130.6 ppm/C and 129.7 ppm/C).

## Views

The macro ships the views below. GDS and LEF are build output of `make build`, written from the committed scripts; they are not kept in the repository.

| View | Files |
|---|---|
| SPICE | spice/maavr_bias.spice, maavr_core.spice, maavr_cmp.spice and maavr_buf.spice of the blocks, hand-written; spice/maavr_macro.spice, the hard block, whose buffer supply and feedback are the pins VDD_BUF and VREF_BUF_SENSE; spice/maavr_top.spice, the macro with the chip's two ties |
| GDS | build/gds/CELL.gds of each of the four analog blocks, drawn by layout/CELL.py with the shared module layout/sky130_draw.py, and build/gds/maavr_macro.gds of the hard block, placed and wired by layout/maavr_top.py |
| LEF | build/lef/CELL.lef of each of the four analog blocks and build/lef/maavr_macro.lef of the hard block, written by Magic from the GDS (scripts/write_lef.sh) |
| Logic | rtl/maavr_trim.sv (synthesisable SystemVerilog) and its routed result from the stock OpenROAD flow (`make flow`) |
| Model | model/maavr_model.sv with the fitted parameters of model/maavr_corners.svh |

The analog part is one hard block, maavr_macro, with one LEF. The chip ties VDD_BUF to VDD and VREF_BUF_SENSE to VREF_BUF at the load. The trim logic is soft IP: the chip team places maavr_trim with its always-on logic, from its SystemVerilog, and routes CODE[6:0], CMP_EN and CMP_OUT to the macro's top edge.

## Use

The sign-off tool `signoff` is required. Only its last line SIGNOFF PASS means that the design is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | Trims the whole circuit at tt with its logic, BUF_EN high, and prints the code, VREF and VREF_BUF |
| `make layout` | Draws every analog block into build/gds/CELL.gds and writes doc/CELL.png (maavr_core, maavr_bias, maavr_cmp, maavr_buf), then places them in build/gds/maavr_macro.gds and writes doc/maavr_macro.png |
| `make lef` | Writes the LEF view of every drawn block and of the macro into build/lef/CELL.lef with Magic |
| `make npc-enclosure` | Checks the kit's rule licon.15 (NPC at least 0.1 um round every licon on poly) on every drawn block and the macro, which signoff's KLayout deck does not hold, and fails on a fault, a missing or unreadable GDS or a cell with no poly contact |
| `make wire-caps` | Extracts the macro and each block with signoff, prints the capacitance of the wires between the blocks and their coupling from the code lines and CMP_EN to VREF and pgate, and fails when the plan's budgets (150 fF on VREF, under 1 fF of coupling) are missed |
| `make test` | Builds the logic, the drawn blocks, the macro and their LEF views on every core, runs the project's tests, `make npc-enclosure` and `make wire-caps`, then `signoff run signoff/maavr.toml`, and after it the own configurations of every drawn block and of the macro side by side (signoff/maavr_core.toml, maavr_bias.toml, maavr_cmp.toml, maavr_buf.toml, maavr_macro.toml), each printing its report when it ends |
| `make crossings` | Runs the shortest benches at the crossings of passives against transistors and at the kit's skew corners at 1.6 V and 27 C (sf_mid, fs_mid), outside CI |
| `make level-sweep` | Sweeps the tempco against the output level for several M2 geometries at the reset code |
| `make plots` | Writes the datasheet's curves (doc/vref_temperature.png, vref_supply.png, vref_code.png with both ranges, startup.png) from bench runs at the five corners, and the buffer's loop gain and load step at tt (doc/buf_loop.png, buf_step.png) (needs matplotlib) |
| `make model-params` | Runs the model bench at the five corners and writes the fitted parameters, with the range term and the temperature slopes KM, KM1 and KR, to model/maavr_corners.svh, which the logic bench and the yield record read |
| `make trim-yield` | Runs 20 system samples at each of the five corners, then 10,000 seeded draws of the model trimmed by the logic at each corner and under the global spread, judges the trim and the tempco under both slope models, and writes build/yield/summary.txt |
| `make flow` | Takes the trim logic through the stock OpenROAD flow (flow/run.sh) and prints its violations, slack and leakage |

`make test` is the test command that CI runs.
