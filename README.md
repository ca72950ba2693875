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

The design is at first cuts. The mux, sampler, follower, bias, level shifter and the logic exist. The VCO is a first cut that misses its gain, and the trim DAC and down-shifter are not built, so the whole-circuit, resolution and offset benches are not yet in the sign-off configuration. Every unmet row and every part not yet built is listed in signoff/pending, which CI prints.

## Results

All figures come from `signoff run signoff/bosc.toml` on the schematic (junction areas from the kit model, estimated wire loads).

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| tracking.bw_ghz | >= 1 GHz | 0.991 | 0.856 | 1.049 | schematic, unmet |
| droop.droop_mv | <= 1 mV, fast_hot | | | 0.465 | schematic, see note below |
| droop.pedestal_mv | 60 mV (design target) | | | 625 | schematic, unmet target |
| droop.feedthrough_pct | 5 % (design target) | | | 4.74 | schematic |
| rtl.failures | 0 | 0 | | | RTL in Icarus |

The droop figure passes only because the first-cut dummy leaves the held level about 0.6 V below the rail, which reverse-biases the hold-side junction. It will be taken again once the dummy is resized.

## Use

signoff is a tool that the project needs (it is installed on the build machine, not part of this repository). Only a last line of SIGNOFF PASS from it is signed off.

| Command | What it does |
|---|---|
| `make system` | runs the whole-circuit bench at tt (it fails until the VCO, trim DAC and down-shifter land, see Status) |
| `make test` | runs the unit tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |

`bash .ci/run` installs the packages, builds the logic and runs `make test`.

The circuit has no feedback amplifier and no self-biased block, so no stability or start-up row applies.
