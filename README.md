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

| Row (limit) | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| range_bottom, lowest band at 1.3 V (at most 400 MHz) | 36.7 MHz | 27.4 MHz | 71.1 MHz | schematic |
| range_top, highest band at 0.5 V (at least 800 MHz) | 2450 MHz | 1772 MHz | 3488 MHz | schematic |
| band_overlap (at least 10 %) | 84.6 % | 83.2 % | 82.9 % | schematic |
| band_reach, weakest band from the hold preset to 0.5 V (at least 1.143) | 1.48 | 1.35 | 1.61 | schematic |
| supply_pushing, 100 mV step in lock (at most 2 %) | 0.73 % | 1.51 %; 1.80 % at -40 C and 1.71 V | 0.75 % | pump extracted |
| lock_typical and lock_corners, peak error over the last ten reference cycles (at most 50 ps) | 2.3 ps | 7.9 ps | 30.3 ps | pump extracted |
| drift over the last ten reference cycles after the step (160 cycles at tt and ss_hot, 128 at ff_cold) | 1.05 ps | 2.41 ps | 0.35 ps | pump extracted |
| power at 800 MHz in lock (at most 20 mW at tt) | 10.47 mW | 10.26 mW (no limit) | 14.89 mW (no limit) | pump extracted |
| model_agreement (at most 20 %) | 3.9 % | 13.3 % | 7.1 % | model against transistors, pump extracted |
| bandwidth_low, lowest closed-loop bandwidth, 50 to 100 MHz (at least 0.5 MHz) | 1.63 MHz | 1.30 MHz | 1.66 MHz | model, pump extracted |
| bandwidth_high, highest bandwidth over the reference (at most 0.05) | 0.037 | 0.031 | 0.035 | model, pump extracted |
| phase_margin (at least 55 degrees) | 67.7 | 66.9 | 64.1 | model, pump extracted |
| lock_time from reset release at 50 MHz (at most 20 us) | 14.61 us | 15.13 us | 14.33 us | model with pll_ctrl in Icarus |
| lock_time_references, worst over 21 references from 50 to 100 MHz and every band boundary (at most 20 us) | 14.61 us | 15.13 us | 14.33 us | model with pll_ctrl in Icarus, worst at 50 MHz |
| ready_after_lock, most reference cycles from lock to STATUS.ready over the same references (at most 256) | 242 | 242 | 242 | model with pll_ctrl in Icarus |
| time to ready from reset release at 50 MHz (no limit) | 19.45 us | 19.97 us | 19.17 us | model with pll_ctrl in Icarus |
| hold_settling and hold_settling_cold (at most 1024 ns, the 128-cycle hold at 100 MHz over 1.25) | 695.9 ns | 975.8 ns; 977.6 ns at -40 C | 470.8 ns | schematic |
| jitter, 10 kHz to 50 MHz at 800 MHz (at most 10 ps) | 4.90 ps | 6.24 ps | 4.10 ps | model estimate from noise runs, pump extracted |
| the ring's part of the jitter, and the flicker share of the ring's noise power | 4.61 ps, 29 % | 5.97 ps, 14 % | 3.90 ps, 45 % | model estimate, as jitter |
| ref_spur (stretch, at least 35 dB) | 97.5 dB | 99.7 dB | 78.8 dB | model, pump extracted |
| static_phase_error, 8 samples (at most 40 ps) | 5.2 to 34.7 ps | 26.7 to 71.6 ps | 5.6 to 26.0 ps | pump extracted; not met at ss_hot and 1.3 V |
| pump_gain_at_null, lowest of 8 samples (at least 0.85) | 0.863 | 0.854 | 0.817 | pump extracted; not met at ff_cold |
| steering_term, 8 samples (at most 12 ps) | 20.2 to 34.3 ps | 40.0 to 57.5 ps | 4.5 to 18.1 ps | pump extracted; not met |
| steering_charge, 8 samples (at most 0.5 fC) | 1.04 to 1.83 fC | 1.71 to 2.40 fC | 0.29 to 1.19 fC | pump extracted; not met |
| switch_window_match, gu against gd and gsu against gsd at zero skew, 8 samples (at most 5 ps) | 7.9 to 28.2 ps | 4.5 to 35.3 ps | 9.1 to 22.1 ps | pump extracted; not met |
| idle_term, 8 samples (at most 3 ps) | 0.001 ps | 0.033 ps | 0.001 ps | pump extracted |
| pump_idle_current, output 0.5 to 1.3 V, and fast and hot (at most 4.3 nA) | 0.002 nA | 0.064 nA | 0.002 nA; 1.42 nA fast and hot | pump extracted |
| pump_current_match, _low and _high at 0.9, 0.5 and 1.3 V, 8 samples (at most 3 %) | 0.01 to 2.47, 0.28 to 2.76, 0.22 to 2.07 % |  |  | pump extracted, block bench, tt only |
| pump_current_match of the drawn pump alone, 8 samples, worst of 0.5, 0.9 and 1.3 V (at most 3 %) | 0.67 to 3.32 % | 0.90 to 3.12 % | 0.42 to 3.51 % | pump extracted, signoff/charge_pump.toml; one sample over 3 % at each corner, not met |
| filter_current (at most 0.5 nA; 0.31 nA fast and hot) |  | 0.15 nA |  | schematic |
| zero_resistor, _slow and _fast, the filter's resistor within bounds set on the loop model (800 to 1680, 925 to 1910, 745 to 1330 Ohm) | 1269 Ohm | 1505 Ohm | 1071 Ohm | schematic |
| duty_cycle after trim, 6 samples a corner (50 +/- 1.5 %) | 49.84 to 50.03 % | 49.51 to 49.97 % | 49.87 to 50.18 % | schematic |
| tap_error, 6 samples a corner (at most 20 ps) | 1.9 to 28.6 ps | 1.0 to 33.6 ps | 1.6 to 22.4 ps | schematic; not met |
| ring_start_cold, band 7 at 1.3 V, slow devices at -40 C and 1.71 V (at most 800 ns) |  | no start within the run |  | schematic; not met |
| ring_start_hot_fast, the same with fast devices at 125 C and 1.71 V (at most 800 ns) |  |  | 75.5 ns | schematic |
| d2s_edges_cold and d2s_duty_cold, slow devices at -40 C and 1.71 V (no missed edge, 50 +/- 1.5 %); d2s_edges_hot_fast, fast devices at 125 C and 1.71 V |  | 0 edges, 49.94 % | 0 edges | schematic |
| pump_down_current_cold, divider_range, divider_fast_hot | met | met | met | pump extracted where it takes part |
| logic_bench and logic_reset (failures, unknown outputs) | 0, 0 (140 cases) |  |  | pll_ctrl in Icarus, `signoff sim signoff/pll.toml logic` after `tests/cases` were written from the same CI run's model bench |
| flow_violations, flow_setup_slack and flow_hold_slack, pll_ctrl through the stock OpenROAD flow with a 5 % derate (0, at least 0 ns) | 0; 0.932 ns slow, 4.621 ns fast; 0.722 ns slow, 0.089 ns fast | | | OpenROAD on sky130hd, slow and fast Liberty |

Every figure in the table but the logic row comes from one CI run of `.ci/run` on a clean clone with an empty HOME
(`signoff run` on `signoff/pll.toml` and `signoff/charge_pump.toml`), with the ring scaled three times
and the matched-window pump (design notes "Replica-bias loop had no phase margin", section Scaled
ring, and "Charge pump with matched windows and mirrors"). That run took 49 min 31 s of wall time
and 271.2 CPU minutes (user and system time of the whole run) on 8 cores, and ended SIGNOFF OPEN in
both configurations, with 44 of 51 spec items of signoff/pll.toml passed and every fault caught.
"Pump extracted" means the charge pump in the bench is its drawn layout's extraction (Magic, fingers
merged by `layout/merge_fingers.py`, 1799 fF of wiring) and every other cell its schematic; signoff
labels such figures "on the schematic", since the cells around the pump are not drawn. The pump
bench runs once, in signoff/pll.toml on the extraction; signoff/charge_pump.toml judges the drawn
pump on a bench that holds it alone. Power is pll_core's own supply over the last ten reference
cycles of the lock run, with clk_out and clk90_out each driving a kit clkbuf_16 and 50 fF, whose own
supply is not counted.

The lock rows run the whole transistor loop from the pump's null, step the reference 500 ps early at
reference edge 8 once the ring has settled, and run until the error has settled, at most 160 reference cycles. The model takes its
parameters from block runs at the same corner, its pump figures from the pump bench's circuit, and
the jitter is an estimate from simulated sensitivities and `.noise` runs, not a measured random
jitter. The pump bench reads every figure at the pump's ports and named nets, and prices its null at
50 MHz. The crossings of the ranges were run once outside CI with `make crossings` (design note
"Runs at the crossings"), on the schematics. Figures that are not met, and every part of the
statement of work not built yet, are listed in `signoff/pending`. The lock transient at tt is in
`doc/img/lock_transient.png`, the tuning curves at tt in `doc/img/vco_tuning.png`, the phase noise
by source at tt in `doc/img/phase_noise.png` and the pump's layout in
`doc/img/charge_pump_layout.png`, all from the same run.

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

The run takes about 21 CPU minutes at tt. While it runs, the target prints the bench's progress: the hold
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
