# Maavr

Maavr is a trimmed voltage reference macro on SKY130 for the always-on domain of a sensor chip. It gives about 0.447 V from the difference between the thresholds of the kit's native nfet_03v3_nvt and a standard nfet_01v8, draws 0.74 uW at 1.8 V, and works from 1.4 V to 1.8 V and from 0 C to 70 C. A 6-bit trim of the native width is found by a successive-approximation search against a target that the tester forces on VTRIM, in one insertion. The datasheet is doc/datasheet.rst.

```
 VDD ──┬──────────────────────┬──────────────────┐
       │                      │                  │
 ┌─────┴──────────┐ pgate ┌───┴──────────────────┴─┐
 │ maavr_bias     ├──────►│ maavr_core              │
 │ beta multiplier│ ngate │ PMOS mirrors, M2 diode, ├──► VREF ──► 2 pF
 │ res_high_po    │◄─────►│ native follower M1 with │      │
 │ start-up       │       │ 6 trim segments, M3     │      ▼
 └────────────────┘       └────────────▲────────────┘ ┌──────────┐
                                       │ CODE[5:0]    │maavr_cmp │◄── VTRIM
                          ┌────────────┴───────────┐  └────┬─────┘
 CLK, RST_N, TRIM_START ─►│ maavr_trim (SAR, SV)   │◄──────┘ cmp_out
 CODE_IN, CODE_LOAD ─────►│                        ├──► cmp_en, TRIM_DONE
                          └────────────────────────┘
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of this landing (799 s on 8 cores), with the worst corner in parentheses. Every bench of signoff/maavr.toml simulates the extracted layout of maavr_core (capacitance only), while maavr_bias and maavr_cmp are schematic transistor netlists with estimated wire loads between the blocks. The signoff tool labels these rows "met on the schematic"; its netlists folder of the same run holds maavr_core as extracted by Magic and the other two blocks as schematics. Rows with samples use fixed-seed mismatch at each corner.

| Row | Limit | Worst | Corners |
|---|---|---|---|
| function_tt, error after trim | at most 2 % | 0.069 % (tt) | tt |
| function, error after trim | at most 2 % | 0.238 % (ff_hot) | tt, ss_cold, ff_hot |
| trim_error, 20 samples at 27 C | at most 2 % | 0.819 % (ff_hot) | tt, ss_cold, ff_hot |
| trim_search, 20 samples at 27 C | 0 codes | 0 codes | tt, ss_cold, ff_hot |
| trim_step | at most 2 mV | 1.45 mV (ss_cold) | tt, ss_cold, ff_hot |
| trim_monotone | at least 0 mV | 0.219 mV (ff_hot) | tt, ss_cold, ff_hot |
| trim_range | at least 0 mV | 5.06 mV (ss_cold) | tt, ss_cold, ff_hot |
| comparator_offset, sigma of 30 samples | at most 2 mV | 1.38 mV | tt |
| tempco, 0 C to 70 C at 1.6 V | at most 180 ppm/C | 54.0 ppm/C (ss_cold) | tt, ss_cold, ff_hot |
| tempco_stretch | at most 100 ppm/C | 17.6 ppm/C | tt |
| line, 1.4 V to 1.8 V | at most 6 %/V | 0.351 %/V (tt) | tt, ss_cold, ff_hot |
| line_stretch | at most 2 %/V | 0.351 %/V (tt) | tt, ss_cold, ff_hot |
| power at 1.8 V, 27 C | at most 2 uW | 0.74 uW | tt |
| power_typical | at most 1 uW | 0.74 uW | tt |
| startup, 10 us ramp into 2 pF | at most 500 us | 78 us (ss_cold) | tt, ss_cold, ff_hot |
| logic_reset, Icarus | 0 bits | 0 bits | once (logic alone, no transistors) |

The project's own rows were met in the same run: a start from the zero-current state settles in 56 us (ss_cold), the bias current at the end of the start-up run is at least 79.8 nA (ss_cold, limit 45 nA), the start-up device draws at most 0.25 nA once started (ff_hot, limit 1 nA), and a search from a random logic power-up state lands on its reference code with 0.069 % error (tt). The stretch row node_a_budget is missed: node a carries 12.9 pF at code 63 (ss_cold) against the plan's budget of 10 pF, and the searches and start-up above hold with it.

The drawn core is signed off on its own by signoff/maavr_core.toml in the same run, with SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, extraction, the row core_step (largest step at code 0 on a bench bias, 20 samples at each corner) and its planted layout fault caught by LVS. The core measures 236.8 um by 88.5 um (layout area 20946 um2).

The real-number model, the logic bench around it, the logic's flow, the noise and load decks and the model's long record are not built yet, and they stand in signoff/pending.

## Use

The sign-off tool `signoff` is required. Only its last line SIGNOFF PASS means that the design is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | Trims the whole circuit at tt with its logic and prints the code and VREF |
| `make layout` | Draws maavr_core into build/gds/maavr_core.gds and writes doc/maavr_core.png |
| `make test` | Builds the logic and the drawn core, runs the project's tests, `signoff run signoff/maavr.toml` and `signoff run signoff/maavr_core.toml` |
| `make crossings` | Runs the shortest benches at the crossings of passives against transistors and at the kit's skew corners, outside CI |
| `make level-sweep` | Sweeps the tempco against the output level for several M2 geometries |
| `make plots` | Writes the datasheet's curves, doc/vref_temperature.png and doc/vref_code.png, from the extracted core (needs matplotlib) |

`make test` is the test command that CI runs.
