# BOSC

BOSC is an on-die supply-noise sensor front end on IHP SG13G2. Two matched channels sample a core rail on PMOS track-and-holds, convert each held level with a current-starved ring VCO and a counter, trim the offset between them at start-up, and feed an autocovariance and PSD estimator. The circuits are hand-written SPICE in cells/, the logic is SystemVerilog in rtl/, and the benches are ngspice decks in benches/.

```
rail, cal_lo, cal_hi
   |
   +--> mux A --> sampler A --hold_a--> follower A --vctl_a--> VCO A --> downshift A --> counter A --+
   |                ^ samp_a                                                                          sequencer
   +--> mux B --> sampler B --hold_b--> follower B --vctl_b--> VCO B --> downshift B --> counter B --+
                    ^ samp_b                                      ^ trim DAC <-- trim[4:0], trim_half
```

## Status

Every block of both channels exists as a first cut on transistors, with the logic that it needs, and the whole circuit calibrates and converts at all three corners in `signoff run`. Nothing is drawn yet, and the model, the estimator and the datasheet are not built. The rows that are not built (the model's agreement with the extracted core, the logic's flow) and the design budgets still missed are listed in signoff/pending, which CI prints.

## Results

All figures come from `signoff run signoff/bosc.toml` on the schematic (junction areas from the kit models, estimated wire loads), run on 2026-12-22 at the commit that added the trim DAC's settling fix. The offset rows are the worst of 20 fixed-seed mismatch samples. Sign-off runs them at tt; the slow_cold and fast_hot figures come from `signoff sim signoff/bosc.toml offset --corner CORNER --samples 20` at the same commit. The droop row is taken at fast_hot only.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| resolution.resolution_mv | <= 5 mV | 2.29 | 2.84 | 1.89 | schematic |
| resolution.kvco_mhz_per_v | >= 250 MHz/V (design target) | 437 | 352 | 530 | schematic |
| resolution.f_mid_mhz | 250 to 330 MHz at tt (design target) | 300 | 321 | 258 | schematic |
| tracking.bw_ghz | >= 1 GHz | 1.342 | 1.126 | 1.468 | schematic |
| droop.droop_mv | <= 1 mV at fast_hot | | | 0.523 | schematic |
| offset.offset_mv | <= 5 mV, 20 samples | 1.665 | 1.373 | 1.464 | schematic |
| offset.offset_untrimmed_mv | reported only | 33.3 | 32.5 | 35.8 | schematic |
| system.cal_conversions | <= 7 | 7 | 7 | 7 | schematic and RTL |
| system.cal_residual_counts | <= 1 count | 1 | 1 | 1 | schematic and RTL |
| system.step_counts | >= 20 counts | 48.5 | 39 | 56.5 | schematic and RTL |
| system.iddq_ma | <= 0.9 mA at tt | 0.524 | 0.485 | 0.540 | schematic and RTL |
| rtl.failures | 0 | 0 | | | RTL in Icarus |

The droop bench also prints the pedestal (39 mV worst at fast_hot), the pedestal difference between channels (0.10 mV) and the rail feedthrough in hold (7.1 %, against a design budget of 5 %). The whole run took 20 minutes on 8 cores. Both planted faults (the sampler's n-well tied to vddq, the sequencer's comparison inverted) are caught.

## Use

signoff is a tool that the project needs (it is installed on the build machine, not part of this repository). Only a last line of SIGNOFF PASS from it is signed off.

| Command | What it does |
|---|---|
| `make system` | runs the whole-circuit bench at tt (about 16 minutes on one core) |
| `make test` | runs the unit tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |

`bash .ci/run` installs the packages, builds the logic and runs `make test`.

The circuit has no feedback amplifier and no self-biased block, so no stability or start-up row applies.
