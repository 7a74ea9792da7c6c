# Maavr

Maavr is a trimmed voltage reference macro on SKY130 for the always-on domain of a sensor chip. It gives about 0.447 V from the difference between the thresholds of the kit's native nfet_03v3_nvt and a standard nfet_01v8, draws 0.74 uW at 1.8 V, and works from 1.4 V to 1.8 V and from 0 C to 70 C. Loads that draw current take the reference from VREF_BUF, the output of a buffer that BUF_EN enables, which sources up to 1 uA into 2 pF to 50 pF and raises the macro's power to 0.93 uW. A 6-bit trim of the native width is found by a successive-approximation search against a target that the tester forces on VTRIM, in one insertion. The datasheet is doc/datasheet.rst.

```
 VDD ──┬──────────────────────┬──────────────────┐
       │                      │                  │
 ┌─────┴──────────┐ pgate ┌───┴──────────────────┴─┐
 │ maavr_bias     ├──────►│ maavr_core              │
 │ beta multiplier│ ngate │ PMOS mirrors, M2 diode, ├──► VREF ──► 2 pF
 │ res_high_po    │◄─────►│ native follower M1 with │      │
 │ start-up       │       │ 6 trim segments, M3     │      ├──────────────┐
 └────────────────┘       └────────────▲────────────┘      ▼              ▼
                                       │ CODE[5:0]    ┌──────────┐  ┌──────────┐
                          ┌────────────┴───────────┐  │maavr_cmp │  │maavr_buf │◄── BUF_EN
 CLK, RST_N, TRIM_START ─►│ maavr_trim (SAR, SV)   │◄─┤          │  │ lvt pair,│
 CODE_IN, CODE_LOAD ─────►│                        │  └────▲─────┘  │ native   ├──► VREF_BUF
                          └───────────┬────────────┘       │        │ follower │    2 pF to 50 pF,
                                      └─► cmp_en,       VTRIM       └──────────┘    0 to 1 uA
                                          TRIM_DONE
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of this landing with the locked files beside it and an empty HOME (614 s on 8 cores), with the worst corner in parentheses. A last run on c79c9d4, after the benches' loop analysis and string copy were shared, gave the same figure for every row of all five configurations in 575 s. All five configurations ended in SIGNOFF PASS, the lock was compared, and signoff/pending holds no row. Every analog block is drawn, and every transistor bench of signoff/maavr.toml simulates the extracted layouts of maavr_core, maavr_bias, maavr_cmp and maavr_buf (capacitance only), joined by the estimated wires between the blocks in spice/maavr_top.spice. In the Run column, "extracted" is that netlist, "model" the real-number model against it, "Icarus" the trim logic in Icarus and "flow" the stock OpenROAD flow. The signoff tool labels the rows of the cmp and power benches "met on the schematic", because those benches also hold standard cells of the kit (a buffer after cmp_out, the logic's output buffers); its netlists folder of the same run holds all four blocks as extracted by Magic. Rows with samples use fixed-seed mismatch at each corner.

| Row | Limit | Worst | Corners | Run |
|---|---|---|---|---|
| function_tt, error after trim | at most 2 % | 0.084 % (tt) | tt | extracted, logic in d_cosim |
| function, error after trim | at most 2 % | 0.245 % (ff_hot) | tt, ss_cold, ff_hot | extracted, logic in d_cosim |
| trim_error, 20 samples at 27 C | at most 2 % | 0.886 % (tt) | tt, ss_cold, ff_hot | extracted, logic in d_cosim |
| trim_search, 20 samples at 27 C | 0 codes | 0 codes | tt, ss_cold, ff_hot | extracted, logic in d_cosim |
| trim_step | at most 2 mV | 1.50 mV (ss_cold) | tt, ss_cold, ff_hot | extracted |
| trim_monotone | at least 0 mV | 0.233 mV (ff_hot) | tt, ss_cold, ff_hot | extracted |
| trim_range | at least 0 mV | 5.24 mV (ss_cold) | tt, ss_cold, ff_hot | extracted |
| comparator_offset, sigma of 30 samples | at most 2 mV | 1.38 mV | tt | extracted |
| tempco, 0 C to 70 C at 1.6 V | at most 180 ppm/C | 57.0 ppm/C (ss_cold) | tt, ss_cold, ff_hot | extracted |
| tempco_stretch | at most 100 ppm/C | 17.8 ppm/C | tt | extracted |
| line, 1.4 V to 1.8 V | at most 6 %/V | 0.353 %/V (tt) | tt, ss_cold, ff_hot | extracted |
| line_stretch | at most 2 %/V | 0.353 %/V (tt) | tt, ss_cold, ff_hot | extracted |
| power at 1.8 V, 27 C | at most 2 uW | 0.737 uW | tt | extracted, logic in d_cosim |
| power_typical | at most 1 uW | 0.737 uW | tt | extracted, logic in d_cosim |
| startup, 10 us ramp into 2 pF | at most 500 us | 101 us (ss_cold) | tt, ss_cold, ff_hot | extracted |
| model_agreement, 64 codes | at most 2 mV | 0.609 mV (ff_hot) | tt, ss_cold, ff_hot | model |
| logic_bench | 0 failures | 0 of 2052 checks | once | Icarus, model |
| logic_reset | 0 bits | 0 bits | once | Icarus |
| logic_route | 0 violations | 0 | once | flow |
| logic_setup_slow, logic_setup_fast | at least 0 ns | 15995.3 ns (slow) | slow and fast Liberty | flow |
| logic_hold_slow | at least 0 ns | 1.162 ns | slow Liberty | flow |
| logic_hold_fast | at least 0 ns | 0.226 ns | fast Liberty | flow |
| buf_phase_margin, 2 pF and 50 pF, 0 and 1 uA | at least 45 deg | 66.5 deg (ff_hot, 50 pF, no load) | tt, ss_cold, ff_hot | extracted |
| buf_gain_margin, the same loads | at least 10 dB | 28.2 dB (ff_hot, 2 pF, no load) | tt, ss_cold, ff_hot | extracted |

The project's own rows were met in the same run:

| Row | Limit | Worst |
|---|---|---|
| random_start, random_start_code | at most 2 %, 0 codes | 0.084 %, 0 codes (tt) |
| startup_zero, start from the zero-current state | at most 500 us | 62 us (ss_cold) |
| startup_bias, bias current at 2 ms | at least 45 nA | 78.5 nA (ss_cold) |
| startup_device, start-up device once started | at most 1 nA | 0.31 nA (ff_hot) |
| startup_overshoot | at most 1 mV | 0.0004 mV (ss_cold) |
| model_sweep, model at code 20 over both sweeps | at most 2 mV | 0.066 mV (ff_hot, model) |
| output_noise, 0.1 Hz to 10 Hz, estimate from .noise | at most 33 uV rms | 4.50 uV (ff_hot) |
| output_resistance | at most 450 kOhm | 313 kOhm (ss_cold) |

The buffered mode's project rows, each at every corner unless stated, were met in the same run. Their figures at each corner are in the datasheet, section 12.

| Row | Limit | Worst | Run |
|---|---|---|---|
| buf_load_regulation, 0 to 1 uA | at most 0.22 mV | 0.008 mV (ff_hot) | extracted |
| buf_settle, 1 uA step and back to 0.45 mV | at most 500 us | 376 us (ss_cold, 50 pF) | extracted |
| buf_offset, sigma of 30 samples | at most 1.2 mV | 0.89 mV (ss_cold) | extracted |
| buf_trim_error, 20 samples at 27 C | at most 2 % | 0.81 % (tt) | extracted, logic in d_cosim |
| buf_tempco, 0 C to 70 C at 1.6 V | at most 180 ppm/C | 54.7 ppm/C (ss_cold) | extracted |
| buf_line, 1.4 V to 1.8 V | at most 6 %/V | 0.350 %/V (tt) | extracted |
| power_buffered, 1.8 V, 27 C, no load | at most 1 uW | 0.929 uW (tt) | extracted, logic in d_cosim |
| buf_off_current, BUF_EN low | at most 1 nA | 0.069 nA (ff_hot) | extracted |
| buf_startup, 10 us ramp into 2 pF | at most 500 us | 235 us (ss_cold) | extracted |
| buf_enable, 50 pF | at most 500 us | 128 us (tt) | extracted |
| buf_noise, 0.1 Hz to 10 Hz, estimate from .noise | at most 33 uV rms | 6.67 uV (ff_hot) | extracted |
| buf_psrr, 1 kHz | at most -40 dB | -50.2 dB (ss_cold) | extracted |

Each drawn block is signed off on its own in the same run by its configuration of kind analog: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, extraction, its LEF view (written by `make lef`) and one row on the block alone, with every planted fault caught.

| Configuration | Size | Row on the block alone | Worst |
|---|---|---|---|
| signoff/maavr_core.toml | 236.8 um by 88.5 um | core_step, 20 samples at tt, at most 2 mV | 1.58 mV |
| signoff/maavr_bias.toml | 132.1 um by 33.5 um | bias_current on the core's PMOS half, at least 45 nA | 78.3 nA (ss_cold) |
| signoff/maavr_cmp.toml | 67.8 um by 86.0 um | cmp_offset, sigma of 30 samples, at most 2 mV | 1.12 mV (ff_hot) |
| signoff/maavr_buf.toml | 207.1 um by 100.3 um | buf_block_phase_margin at 50 pF, at least 45 deg | 82.8 deg (ff_hot) |

The stretch row node_a_budget is missed: node a carries 12.9 pF at code 63 (ss_cold) against the plan's budget of 10 pF, and the searches and start-up above hold with it. The routed trim logic leaks 0.58 nW at tt (flow bench), a bound beside power_uw, because the logic in d_cosim draws no current. All planted faults were caught: four in signoff/maavr.toml (the start-up device's gate on ngate, the reset missing cmp_en, code bits 4 and 5 swapped, and the buffer's compensation run from its output pin instead of its second stage; the three that touch a drawn block are made in its schematic and its layout script alike), two in signoff/maavr_bias.toml (the start-up fault again and a resistor leg bypassed at its heads, caught by LVS), one in signoff/maavr_buf.toml and one in signoff/maavr_core.toml.

Records too long for CI are make targets whose last runs are given in the datasheet: `make trim-yield` (10,000 seeded draws of the model at each corner; 91.71 % yield under the kit's global threshold spread, on VREF and on VREF_BUF alike) and `make crossings`.

## Views

The macro ships the views below. GDS and LEF are build output of `make build`, written from the committed scripts; they are not kept in the repository.

| View | Files |
|---|---|
| SPICE | spice/maavr_bias.spice, maavr_core.spice, maavr_cmp.spice and maavr_buf.spice, hand-written, and spice/maavr_top.spice, which joins them (maavr_macro with the buffer's supply and fb as ports, and maavr_top) |
| GDS | build/gds/CELL.gds of each of the four analog blocks, drawn by layout/CELL.py with the shared module layout/sky130_draw.py |
| LEF | build/lef/CELL.lef of each of the four analog blocks, written by Magic from its GDS (scripts/write_lef.sh) |
| Logic | rtl/maavr_trim.sv (synthesisable SystemVerilog) and its routed result from the stock OpenROAD flow (`make flow`) |
| Model | model/maavr_model.sv with the fitted parameters of model/maavr_corners.svh |

The blocks are placed and joined by the chip team; the wires between them are estimated capacitors in spice/maavr_top.spice.

## Use

The sign-off tool `signoff` is required. Only its last line SIGNOFF PASS means that the design is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | Trims the whole circuit at tt with its logic, BUF_EN high, and prints the code, VREF and VREF_BUF |
| `make layout` | Draws every analog block into build/gds/CELL.gds and writes doc/CELL.png (maavr_core, maavr_bias, maavr_cmp, maavr_buf) |
| `make lef` | Writes the LEF view of every drawn block into build/lef/CELL.lef with Magic |
| `make test` | Builds the logic, the drawn blocks and their LEF views, runs the project's tests, `signoff run signoff/maavr.toml` and the own configuration of every drawn block (signoff/maavr_core.toml, maavr_bias.toml, maavr_cmp.toml, maavr_buf.toml) |
| `make crossings` | Runs the shortest benches at the crossings of passives against transistors and at the kit's skew corners, outside CI |
| `make level-sweep` | Sweeps the tempco against the output level for several M2 geometries |
| `make plots` | Writes the datasheet's curves (doc/vref_temperature.png, vref_supply.png, vref_code.png, startup.png) from bench runs at the three corners, and the buffer's loop gain and load step at tt (doc/buf_loop.png, buf_step.png) (needs matplotlib) |
| `make model-params` | Runs the model bench at the three corners and writes the fitted parameters to model/maavr_corners.svh, which the logic bench reads |
| `make trim-yield` | Runs 20 system samples at each corner, then 10,000 seeded draws of the model trimmed by the logic, and writes build/yield/summary.txt |
| `make flow` | Takes the trim logic through the stock OpenROAD flow (flow/run.sh) and prints its violations, slack and leakage |

`make test` is the test command that CI runs.
