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

Every block of both channels is on transistors, with the logic that it needs. bosc_core (both samplers with their hold capacitors and both VCOs) is drawn by layout/core.py, passes DRC and LVS in signoff/bosc_core.toml, and every bench of signoff/bosc.toml simulates it from its extracted layout (capacitance only). The other blocks stay schematics. The model, the estimator, the logic's OpenROAD flow and the datasheet are not built. The offset over the rail misses its row because the channels' gains differ by about 2 %. Everything that is not built or not met is listed in signoff/pending, which CI prints.

The drawn core measures 86 um by 102 um (doc/notes/core_layout.rst).

![bosc_core](doc/core_layout.png)

## Results

The offset row is the worst of 20 fixed-seed mismatch samples at tt.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| resolution.resolution_mv | <= 5 mV | 1.78 | 2.21 | 1.42 |
| resolution.f_mid_mhz | 250 to 330 MHz at tt (design target) | 356 | 400 | 286 |
| tracking.bw_ghz (bosc.toml) | >= 1 GHz | 1.530 | 1.274 | 1.689 |
| droop.droop_mv | <= 1 mV at fast_hot | | | 0.521 |
| offset.offset_mv | <= 5 mV, 20 samples | 8.13 (missed) | | |
| system.cal_conversions | <= 7 | 7 | 7 | 7 |
| system.cal_residual_counts | <= 1 count | 1 | 0 | 0 |
| system.step_counts | >= 20 counts | 67 | 50 | 76.5 |
| system.iddq_ma | <= 0.9 mA at tt | 0.592 | 0.564 | 0.594 |
| system.startup_ns | reported | 8.69 | 10.80 | 3.81 |
| pulling.lock_mv | <= 1.25 mV (own row) | 0 | 0 | 0 |
| rtl.failures | 0 | 0 | | |

Every figure comes from the clean-clone CI run of `signoff run signoff/bosc.toml` at commit 20c49ea, with bosc_core simulated from its extracted layout (capacitance only) and the other blocks as schematics. The rtl figure comes from the RTL in Icarus. signoff/bosc_core.toml in the same run passed DRC, LVS and its tracking row on the extracted core (doc/notes/core_layout.rst gives 1.146 GHz at slow_cold for its bench). Three planted faults are caught: the mux's rail NMOS written 4.8u wide (tracking_bw), the switch's n-well tied to vddq in layout/core.py (LVS), and the sequencer's comparison inverted (logic_bench).

## Use

signoff is a tool that the project needs (it is installed on the build machine, not part of this repository). Only a last line of SIGNOFF PASS from it is signed off.

| Command | What it does |
|---|---|
| `make system` | runs the whole-circuit bench at tt (about 16 minutes on one core) |
| `make test` | runs the unit tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws bosc_core into build/gds/bosc_core.gds (`make layout-picture` redraws doc/core_layout.png) |
| `make core-parasitics` | extracts the core and prints each ring node's wiring and its coupling to the other channel |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges (doc/notes/crossings.rst) |
| `make droop-edges` | runs the droop bench with samp fall times of 50 and 300 ps at fast_hot |
| `make system-mismatch` | runs the whole-circuit bench on 3 mismatch samples at each corner |
| `make vco-mismatch` | perturbs each VCO and follower device by its Pelgrom sigma (doc/notes/vco_mismatch.rst) |

`bash .ci/run` installs the packages, builds the logic and runs `make test`.

The circuit has no feedback amplifier and no self-biased block, so no stability or start-up row applies. Each ring is held stopped while reset is asserted and starts from the reset edge; the system bench prints the start-up time at every corner.
