# Maavr

Maavr is a trimmed voltage reference macro on SKY130 for the always-on domain of a sensor chip. It gives about 0.449 V from the difference between the thresholds of the kit's native nfet_03v3_nvt and a standard nfet_01v8, draws 0.8 uW at 1.8 V, and works from 1.4 V to 1.8 V and from 0 C to 70 C. A 6-bit trim of the native width is found by a successive-approximation search against a target that the tester forces on VTRIM, in one insertion. The datasheet is doc/datasheet.rst.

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

The figures below come from one run of `.ci/run` on a clean clone of this landing, with the worst corner in parentheses. All of them are from schematic transistor netlists with estimated wire loads; no block is drawn or extracted yet, and the real-number model is not built yet. Rows with samples use fixed-seed mismatch at each corner.

| Row | Limit | Worst | Corners |
|---|---|---|---|
| function_tt, error after trim | at most 2 % | 0.061 % (tt) | tt |
| function, error after trim | at most 2 % | 0.257 % (ff_hot) | tt, ss_cold, ff_hot |
| trim_error, 20 samples at 27 C | at most 2 % | 0.820 % (ff_hot) | tt, ss_cold, ff_hot |
| trim_search, 20 samples at 27 C | 0 codes | 0 codes | tt, ss_cold, ff_hot |
| trim_step | at most 2 mV | 1.49 mV (ss_cold) | tt, ss_cold, ff_hot |
| trim_monotone | at least 0 mV | 0.235 mV (ff_hot) | tt, ss_cold, ff_hot |
| trim_range | at least 0 mV | 5.6 mV (ss_cold) | tt, ss_cold, ff_hot |
| comparator_offset, sigma of 30 samples | at most 2 mV | 1.06 mV | tt |
| tempco, 0 C to 70 C at 1.6 V | at most 180 ppm/C | 48.9 ppm/C (ff_hot) | tt, ss_cold, ff_hot |
| tempco_stretch | at most 100 ppm/C | 15.4 ppm/C | tt |
| line, 1.4 V to 1.8 V | at most 6 %/V | 0.331 %/V (tt) | tt, ss_cold, ff_hot |
| line_stretch | at most 2 %/V | 0.331 %/V (tt) | tt, ss_cold, ff_hot |
| power at 1.8 V, 27 C | at most 2 uW | 0.80 uW | tt |
| power_typical | at most 1 uW | 0.80 uW | tt |
| startup, 10 us ramp into 2 pF | at most 500 us | 71 us (ss_cold) | tt, ss_cold, ff_hot |
| logic_reset, Icarus | 0 bits | 0 bits | once (logic alone, no transistors) |

The project's own rows were met in the same run: a start from the zero-current state settles in 54 us (ss_cold), the bias current at the end of the start-up run is at least 79.5 nA (ss_cold, limit 45 nA), the start-up device draws at most 0.154 nA once started (ff_hot, limit 1 nA), and a search from a random logic power-up state lands on its reference code with 0.061 % error (tt).

The model, the logic bench around it, the logic's flow and the drawn core are not built yet, and their rows stand in signoff/pending.

## Use

The sign-off tool `signoff` is required. Only its last line SIGNOFF PASS means that the design is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | Trims the whole circuit at tt with its logic and prints the code and VREF |
| `make test` | Builds the logic, runs the project's tests and `signoff run signoff/maavr.toml` |
| `make level-sweep` | Sweeps the tempco against the output level for several M2 geometries |
| `make plots` | Writes the datasheet's curves, doc/vref_temperature.png and doc/vref_code.png (needs matplotlib) |

`make test` is the test command that CI runs.
