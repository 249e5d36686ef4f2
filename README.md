# diostrobeclock

diostrobeclock is transistor-level clocking IP on open PDKs. Its first product is a clock PLL for the
memory-controller PHY of a DDR3 interface in SKY130 at 1.8 V. A 50 to 100 MHz reference is multiplied
by 8 to give a 400 to 800 MHz duty-corrected main clock and a 90-degree clock for write-strobe timing.
The loop is an integer-N charge-pump PLL whose pump steers its currents between a dump path and the
output devices, so the switches sit away from the output node. The rest is plain: a dynamic PFD, a
passive second-order filter, a four-stage differential ring with symmetric loads, replica bias and
switched-capacitor bands, and a TSPC divide-by-8.

```
ref -> divider-stage copy -> PFD -> switch drive -> pump -> loop filter -> vctrl -> replica bias -> 4-stage ring -+-> stage 1 -> D2S -> DCC -> clk_out
                             ^                      ^ icp   ^ hold                                  ^ band[2:0]   +-> stage 3 -> D2S -> DCC -> clk90_out
                             |                                                                                    +-> stage 2 -> D2S -> TSPC /8 -> fb_clk, fb_quad
                             +-------------------------------------- fb_clk --------------------------------------+-> stage 4 -> D2S (dummy load)
clk_out -> two-section RC averager -> clocked comparator against vdd/2 -> duty_high -> logic -> code[5:0] to both DCCs
```

## Results

| Row (limit) | tt | ss_hot | ff_cold | Source | Schematic pump, tt, ss_hot, ff_cold |
|---|---|---|---|---|---|
| range_bottom, lowest band at 1.3 V (at most 400 MHz) | 34.4 MHz | 25.1 MHz | 69.6 MHz | schematic | same |
| range_top, highest band at 0.5 V (at least 800 MHz) | 2026 MHz | 1453 MHz | 2904 MHz | schematic | same |
| band_overlap (at least 10 %) | 85.5 % | 84.8 % | 84.7 % | schematic | same |
| band_reach, weakest band from the hold preset to 0.5 V (at least 1.143) | 1.51 | 1.38 | 1.64 | schematic | same |
| supply_pushing, 100 mV step in lock (at most 2 %) | 1.58 % | 1.44 % | 1.43 % | pump extracted | 1.58, 1.44, 1.42 % |
| lock_typical and lock_corners, peak error over the last ten reference cycles (at most 50 ps) | 1.2 ps | 2.4 ps | 30.6 ps | pump extracted | 2.4, 2.8, 6.1 ps |
| drift over the last ten reference cycles after the step (160 at tt and ss_hot, 128 at ff_cold) | 0.38 ps | 1.10 ps | 0.23 ps | pump extracted | 0.98, 1.17, 0.35 ps |
| power at 800 MHz in lock (at most 20 mW at tt) | 5.98 mW |  |  | pump extracted | 5.94 mW |
| model_agreement (at most 20 %) | 3.3 % | 5.3 % | 8.0 % | model against transistors, pump extracted | 3.9, 4.6, 6.0 % |
| bandwidth_low, lowest closed-loop bandwidth, 50 to 100 MHz (at least 0.5 MHz) | 1.53 MHz | 1.16 MHz | 1.64 MHz | model, pump extracted | 1.64, 1.32, 1.91 MHz |
| bandwidth_high, highest bandwidth over the reference (at most 0.05) | 0.033 | 0.032 | 0.035 | model, pump extracted | 0.036, 0.037, 0.041 |
| phase_margin (at least 55 degrees) | 67.8 | 67.5 | 64.2 | model, pump extracted | 68.4, 68.7, 66.2 |
| lock_time from reset release at 50 MHz (at most 20 us) | 14.31 us | 14.53 us | 14.15 us | model with pll_ctrl in Icarus | 18.95, 19.01, 17.59 us (before the lock window restart and the 128-cycle hold) |
| lock_time_references, worst over 21 references from 50 to 100 MHz and every band boundary (at most 20 us) | 14.31 us | 14.53 us | 14.15 us | model with pll_ctrl in Icarus, worst at 50 MHz | not run |
| ready_after_lock, most reference cycles from lock to STATUS.ready over the same references (at most 256) | 242 | 242 | 242 | model with pll_ctrl in Icarus | not run |
| time to ready from reset release at 50 MHz (no limit) | 19.15 us | 19.37 us | 18.99 us | model with pll_ctrl in Icarus | not run |
| hold_settling and hold_settling_cold (at most 1024 ns, the 128-cycle hold at 100 MHz over 1.25) | 695.9 ns | 975.8 ns; 977.6 ns at -40 C | 470.8 ns | pump extracted | same, against 3000 ns then |
| jitter, 10 kHz to 50 MHz at 800 MHz (at most 10 ps) | 11.8 ps | 17.6 ps | 9.7 ps | model estimate from noise runs, pump extracted; not met | 11.3, 16.2, 8.6 ps |
| ref_spur (stretch, at least 35 dB) | 95.4 dB | 82.5 dB | 77.1 dB | model, pump extracted | 82.8, 86.8, 114.3 dB |
| static_phase_error, 8 samples (at most 40 ps) | 7.0 to 33.8 ps | 22.8 to 69.1 ps | 3.1 to 25.4 ps | pump extracted; not met at ss_hot and 1.3 V | worst 34.5, 38.2, 24.9 ps |
| pump_gain_at_null, lowest of 8 samples (at least 0.85) | 0.863 | 0.851 | 0.809 | pump extracted; not met at ff_cold | 0.964, 0.925, 0.914 |
| steering_term, 8 samples (at most 12 ps) | 22.3 to 37.0 ps | 44.0 to 62.1 ps | 5.2 to 17.9 ps | pump extracted; not met | 32.1 to 69.2, 21.0 to 70.9, 26.2 to 53.7 ps |
| steering_charge, 8 samples (at most 0.5 fC) | 1.08 to 1.93 fC | 1.74 to 2.52 fC | 0.31 to 1.15 fC | pump extracted; not met | 1.90 to 4.36, 0.94 to 3.36, 2.02 to 4.17 fC |
| switch_window_match, gu against gd and gsu against gsd at zero skew, 8 samples (at most 5 ps) | 7.6 to 29.0 ps | 3.3 to 34.8 ps | 9.3 to 22.8 ps | pump extracted; not met | not run |
| idle_term, 8 samples (at most 3 ps) | 0.001 ps | 0.033 ps | 0.001 ps | pump extracted | 0.001, 0.040, 0.001 ps |
| pump_idle_current, output 0.5 to 1.3 V, and fast and hot (at most 4.3 nA) | 0.002 nA | 0.064 nA | 0.002 nA; 1.42 nA fast and hot | pump extracted | 0.002, 0.089, 0.002 nA; 0.94 nA fast and hot |
| pump_current_match, _low and _high at 0.9, 0.5 and 1.3 V, 8 samples (at most 3 %) | 0.09 to 2.43, 0.08 to 2.54, 0.06 to 2.88 % |  |  | pump extracted, block bench, tt only | 0.63, 0.75, 0.63 % nominal |
| pump_current_match of the drawn pump alone, 8 samples, worst of 0.5, 0.9 and 1.3 V (at most 3 %) | 0.39 to 2.92 % | 0.62 to 2.70 % | 0.49 to 3.58 % | pump extracted, signoff/charge_pump.toml; not met at ff_cold | not run |
| filter_current (at most 0.5 nA; 0.31 nA fast and hot) |  | 0.15 nA |  | schematic | same |
| duty_cycle after trim, 6 samples a corner (50 +/- 1.5 %) | 49.58 to 50.06 % | 49.42 to 50.04 % | 49.72 to 50.04 % | schematic | same |
| tap_error, 6 samples a corner (at most 20 ps) | 15.3 to 48.7 ps | 25.9 to 92.1 ps | 12.2 to 35.9 ps | schematic; not met | same |
| pump_down_current_cold, divider_range, divider_fast_hot | met | met | met | pump extracted where it takes part | met |
| logic_bench and logic_reset (failures, unknown outputs) | 0, 0 (143 cases) |  |  | pll_ctrl in Icarus against the model's measured parameters | 0, 0 |
| flow_violations, flow_setup_slack and flow_hold_slack, pll_ctrl through the stock OpenROAD flow with a 5 % derate (0, at least 0 ns) | 0; 0.932 ns slow, 4.621 ns fast; 0.722 ns slow, 0.089 ns fast | | | OpenROAD on sky130hd, slow and fast Liberty | not run |

Every figure in the first four columns comes from one CI run of `.ci/run` on a clean clone
(`signoff run` on `signoff/pll.toml` and `signoff/charge_pump.toml`), with the matched-window pump
(design note "Charge pump with matched windows and mirrors"). That run took 48 min 60 s of wall time
and 262.8 CPU minutes on 8 cores, and ended SIGNOFF OPEN in both configurations. A run of the same
circuits one commit earlier gave the same figures in 47 min 38 s and 249.4 CPU minutes, and ended
SIGNOFF FAIL only because two pending rows had nothing left under them. Rows that the pump does not
reach read as in the run before.
"Pump extracted" means the charge pump in the bench is its drawn layout's extraction (Magic, fingers
merged by `layout/merge_fingers.py`, 2043 fF of wiring) and every other cell its schematic; signoff
labels such figures "on the schematic", since the cells around the pump are not drawn. The last
column gives the figures of the CI run before the pump was drawn (40 min 53 s, 194.4 CPU minutes),
with the pump's schematic, its junction areas and estimated wire loads; "same" marks a row that the
pump does not reach. The pump bench runs once, in signoff/pll.toml on the extraction;
signoff/charge_pump.toml judges the drawn pump on a bench that holds it alone.

The lock rows run the whole transistor loop from the pump's null, step the reference 500 ps early at
reference edge 8 once the ring has settled, and run until the error has settled, at most 160 reference cycles. The model takes its
parameters from block runs at the same corner, its pump figures from the pump bench's circuit, and
the jitter is an estimate from simulated sensitivities and `.noise` runs, not a measured random
jitter. The pump bench reads every figure at the pump's ports and named nets, and prices its null at
50 MHz. The crossings of the ranges were run once outside CI with `make crossings` (design note
"Runs at the crossings"), on the schematics. Figures that are not met, and every part of the
statement of work not built yet, are listed in `signoff/pending`. The lock transient at tt is in
`doc/img/lock_transient.png`, the tuning curves at tt in `doc/img/vco_tuning.png`, the phase noise
by source in `doc/img/phase_noise.png` (from a run with the schematic pump) and the pump's layout in
`doc/img/charge_pump_layout.png`.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed off |
| ngspice 45 with the SKY130 kit under `$PDK_ROOT` | every bench |
| Python 3 with numpy, matplotlib and pytest | measurement, plots and tests (`make deps` installs them from PyPI) |
| Icarus Verilog 13 with cocotb 2.1 | the logic bench (`make deps` installs cocotb from PyPI) |
| GNU make, patch | the Makefile and the fault patches |
| Python 3 with the `klayout` module (`$PYTHON_EXE`) | draws the charge pump's GDS and its picture |
| Magic, netgen and KLayout with the kit's decks under `$PDK_ROOT` | DRC, LVS and extraction of the drawn pump, run by `signoff` |
| OpenROAD-flow-scripts with the sky130hd platform at `$FLOW_HOME`, Yosys with `read_slang` | places and routes pll_ctrl (`flow/run.sh`, run by the flow bench) |

`signoff run` ends with `SIGNOFF OPEN` while rows stand in `signoff/pending`. That is not a sign-off.

## Use

The closed loop at typical, with its lock plot in `doc/img/lock_transient.png`:

    make loop

The run takes about 17 CPU minutes at tt. While it runs, the target prints the bench's progress: the hold
voltage, each band's count at that voltage, each run of the loop opened after the pump, and the
reference cycles and phase error at every look at the closed loop. At the end it prints the rows
that signoff read from the bench, whether or not they are met, and copies the plot. The target fails
only when the run does not finish. A row that misses is judged by `make test`.

The phase noise by source at typical, in `doc/img/phase_noise.png`, from the noise bench:

    make noise

The tests, then `signoff run` on every configuration in `signoff/`, then the pending list:

    make test

The charge pump's GDS is built from `layout/charge_pump.py` into `build/gds/charge_pump.gds` (never
committed), and its extraction from that: `signoff extract` (Magic) and then
`layout/merge_fingers.py`, which writes each transistor's fingers as one device and keeps every wire
capacitance, into `build/pex/charge_pump.spice`. Every target that simulates the pump builds both
first:

    make pex

`signoff run signoff/charge_pump.toml` checks the GDS (DRC with the kit's KLayout deck and Magic's
full rules, LVS by Magic and netgen), matches the merged netlist to the schematic and runs
`bench/pump_alone.sp` on it, the extracted pump alone with kit buffers on its inputs and its
reference current from the bench. `signoff/pll.toml` simulates the same netlist in every bench that holds the pump. The picture in
`doc/img/charge_pump_layout.png` is drawn from the built GDS by `layout/plot.py`.

The control logic through the stock OpenROAD flow at the slow and fast corners, into `build/flow`,
printing its routing violations and worst setup and hold slack:

    make flow

One bench at one corner while designing: `make vco CORNER=ss_hot` (also `pump`, `duty`, `divider`,
`loop` and `noise`). `make model-params` runs the model bench at the three corners and copies the
loop parameters that it measured into `tests/cases` for the logic bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `ring`, `divider` and `pll_core` only connect leaves |
| `bench/` | the specification's benches (`vco.sp`, `pump.sp`, `duty.sp`), the scripts that run and read them (the loop bench is `bench/loop.py`), block benches in `bench/blocks/`, behavioural stand-ins for debugging the loop in `bench/behavioural/`, and the crossing corners in `bench/crossings.toml` |
| `model/` | the sampled z-domain loop model (`model/loop.py`) |
| `rtl/` | the control logic in SystemVerilog, top `pll_ctrl`; its registers in `doc/registers.md` |
| `flow/` | the script, configuration and constraints that take `pll_ctrl` through the stock OpenROAD flow |
| `layout/` | the script that draws the charge pump (`charge_pump.py`), the one that merges its extracted fingers (`merge_fingers.py`) and the one that pictures a GDS (`plot.py`) |
| `signoff/` | `pll.toml` and `charge_pump.toml`, their locked limits (`*.limits.toml`), and `pending` |
| `tests/` | pytest tests of the measurement and model code, the cocotb bench of the logic in `tests/logic/`, and fault patches in `tests/faults/` |
| `doc/` | the design review, design notes and plots |
