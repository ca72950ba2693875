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

Every block of both channels is on transistors, with the logic that it needs. bosc_core (both samplers with their hold capacitors and both VCOs) is drawn by layout/core.py, passes DRC and LVS in signoff/bosc_core.toml, and every bench of signoff/bosc.toml simulates it from its extracted layout (capacitance only). The other blocks stay schematics. The start-up search balances the channels in the middle of the rail, with cal_lo and cal_hi selected together (doc/notes/mid_balance.rst). The model (model/) is fitted at every corner from block runs and agrees with the transistor chain within a count. The estimator (estimator/) turns count files into the rail's autocovariance and spectrum. The logic goes through the kit's stock OpenROAD flow (flow/). doc/datasheet.rst is the reference manual. The offset over the rail misses its row in one of 20 samples at tt and at slow_cold, because the channels' gains still differ by about 1.5 % sigma. Everything that is not met is listed in signoff/pending, which CI prints.

The drawn core measures 86 um by 102 um (doc/notes/core_layout.rst).

![bosc_core](doc/core_layout.png)

## Results

The offset row is the worst of 20 fixed-seed mismatch samples at tt.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| resolution.resolution_mv | <= 5 mV | 1.57 | 2.07 | 1.53 |
| resolution.f_mid_mhz | 250 to 330 MHz at tt, 200 to 450 MHz over the corners (design target) | 316 | 376 | 227 |
| tracking.bw_ghz (bosc.toml) | >= 1 GHz | 1.547 | 1.287 | 1.708 |
| droop.droop_mv | <= 1 mV at fast_hot | | | 0.462 |
| offset.offset_mv | <= 5 mV, 20 samples | 3.83 | 5.82 (one-off, missed, 1 of 20) | 4.46 (one-off) |
| model.error_counts (model against extracted core) | <= 1 count | 0.544 | 0.303 | 0.400 |
| model.trim_step_mv (model, fitted from extracted core) | 2.0 to 3.0 mV (own row) | 2.52 | 2.24 | 2.82 |
| psd.harmonic_error_db (model) | <= 1 dB at tt (stretch) | 0.78 | | |
| flow setup / hold slack (ns), route violations (routed logic) | >= 0, >= 0, 0 | 0.279, 0.116, 0 | | |
| system.cal_conversions | <= 7 | 7 | 7 | 7 |
| system.cal_residual_counts | <= 1 count | 1 | 1 | 1 |
| system.step_counts | >= 20 counts | 70 | 53.5 | 73 |
| system.iddq_ma | <= 0.9 mA at tt | 0.552 | 0.537 | 0.529 |
| system.startup_ns | reported | 8.60 | 10.73 | 3.86 |
| pulling.lock_mv | <= 1.25 mV (own row) | 0 | 0 | 0 |
| rtl.failures | 0 | 0 | | |

Every figure comes from the clean-clone CI run of `signoff run signoff/bosc.toml` at commit 40cb196 (the system figures with the bench's earlier 50 ps step), with bosc_core simulated from its extracted layout (capacitance only) and the other blocks as schematics, except the offset figures at slow_cold and fast_hot, which come from `signoff sim signoff/bosc.toml offset --corner CORNER --samples 20` on the same cells outside CI (doc/notes/offset_bench.rst). The rtl figure comes from the RTL in Icarus. signoff/bosc_core.toml in the same run passed DRC, LVS and its tracking row on the extracted core. Four planted faults are caught: the mux's rail NMOS written 4.8u wide (tracking_bw), the trim DAC's diode written 24u wide (model_trim_step), the switch's n-well tied to vddq in layout/core.py (LVS), and the sequencer's comparison inverted (logic_bench).

## Use

signoff is a tool that the project needs (it is installed on the build machine, not part of this repository). Only a last line of SIGNOFF PASS from it is signed off.

| Command | What it does |
|---|---|
| `make system` | runs the whole-circuit bench at tt (about 20 minutes on one core) |
| `make test` | runs the unit tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws bosc_core into build/gds/bosc_core.gds (`make layout-picture` redraws doc/core_layout.png) |
| `make core-parasitics` | extracts the core and prints each ring node's wiring and its coupling to the other channel |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges (doc/notes/crossings.rst) |
| `make droop-edges` | runs the droop bench with samp fall times of 50 and 300 ps at fast_hot |
| `make system-mismatch` | runs the whole-circuit bench on 3 mismatch samples at each corner |
| `make vco-mismatch` | perturbs each VCO and follower device by its Pelgrom sigma (doc/notes/vco_mismatch.rst) |
| `make midlevel-sizing` | gives the level, current and path resistance with cal_lo and cal_hi selected together |
| `make flow` | runs the kit's stock OpenROAD flow on bosc_ctrl into build/flow (`make -s flow-bench` also reads the slacks and runs the reset test on the routed netlist) |
| `make model-count-check` | checks once at tt that a real 1 us count equals floor(f x 1 us) or one more |
| `make plots` | draws the datasheet's plots from the run folders of the last `signoff run signoff/bosc.toml` (RUNS=folder) |

`bash .ci/run` installs the packages, builds the logic and runs `make test`.

The circuit has no feedback amplifier and no self-biased block, so no stability or start-up row applies. Each ring is held stopped while reset is asserted and starts from the reset edge; the system bench prints the start-up time at every corner.
