# diostrobeclock

diostrobeclock is transistor-level clocking IP on open PDKs. Its first product is a clock PLL for the
memory-controller PHY of a DDR3 interface in SKY130 at 1.8 V. A 50 to 100 MHz reference is multiplied
by 8 to give a 400 to 800 MHz duty-corrected main clock and a 90-degree clock for write-strobe timing.
The loop is an integer-N charge-pump PLL whose pump steers its currents between a dump path and the
output devices, so the switches sit away from the output node. The rest is plain: a dynamic PFD, a
passive second-order filter, a four-stage differential ring with symmetric loads, replica bias and
switched-capacitor bands, and a TSPC divide-by-8.

```
ref -> PFD -> level shifters -> pump -> loop filter -> vctrl -> replica bias -> 4-stage ring -+-> stage 1 -> D2S -> DCC -> clk_out
        ^                        ^ icp     ^ hold                                ^ band[2:0]    +-> stage 3 -> D2S -> DCC -> clk90_out
        |                                                                                       +-> stage 2 -> D2S -> TSPC /8 -> fb_clk, fb_quad
        +--------------------------------------- fb_clk ---------------------------------------+-> stage 4 -> D2S (dummy load)
clk_out -> two-section RC averager -> clocked comparator against vdd/2 -> duty_high -> logic -> code[5:0] to both DCCs
```

## Results

| Row (limit) | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| range_bottom, lowest band at 1.3 V (at most 400 MHz) | 34.4 MHz | 25.1 MHz | 69.6 MHz | schematic |
| range_top, highest band at 0.5 V (at least 800 MHz) | 2026 MHz | 1453 MHz | 2904 MHz | schematic |
| band_overlap (at least 10 %) | 85.5 % | 84.8 % | 84.6 % | schematic |
| static_phase_error, 8 samples a corner (at most 40 ps) | 44.8 to 157.2 ps | 103.3 to 353.7 ps | 24.3 to 113.5 ps | schematic, not met |
| static_phase_error without mismatch | 53.5 ps | 245.1 ps | 38.8 ps | schematic, not met |
| duty_cycle after trim, 6 samples a corner (50 +/- 1.5 %) | 49.60 to 50.06 % | 49.42 to 49.74 % | 49.71 to 50.04 % | schematic |
| tap_error, 6 samples a corner (at most 20 ps) | 14.5 to 49.9 ps | 25.6 to 92.1 ps | 12.8 to 35.1 ps | schematic, not met |
| power at 800 MHz in lock (at most 20 mW at tt) | 5.94 mW | 4.07 mW | 8.06 mW | schematic |
| lock_typical and lock_corners, peak error over the last ten reference cycles (at most 50 ps) | 28.4 ps | 61.5 ps | 43.2 ps | schematic, not met at ss_hot |
| final error and its drift over the last ten cycles | -26.3 ps, +2.3 ps | -59.5 ps, +2.2 ps | -41.8 ps, +1.1 ps | schematic |
| pump_current_match, up against down at 0.9 V (at most 3 %) | 0.65 % | 1.33 % | 2.37 % | schematic |
| divider_range and divider_fast_hot, failing input frequencies (none) | 0 | 0 | 0, and 0 at 125 C and 1.71 V | schematic |

Every figure above comes from one CI run of `signoff run signoff/pll.toml` on a clean clone,
except the pump's nulls without mismatch, which come from `signoff sim signoff/pll.toml pump
--corner CORNER --samples 0`. The whole transistor loop at tt took 13.9 CPU minutes in that run.
The rows of the loop model, the logic and its flow are not built yet.

Every figure is from schematics with junction areas and estimated wire loads. No layout has been
drawn yet. Figures that are not met, and every part of the statement of work not built yet, are
listed in `signoff/pending`. The lock transient at tt is in `doc/img/lock_transient.png` and the
tuning curves at tt in `doc/img/vco_tuning.png`.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed off |
| ngspice 45 with the SKY130 kit under `$PDK_ROOT` | every bench |
| Python 3 with numpy, matplotlib and pytest | measurement, plots and tests (`make deps` installs them from PyPI) |
| Icarus Verilog 13 with cocotb 2.1 | the logic bench (`make deps` installs cocotb from PyPI) |
| GNU make, patch | the flow and the fault patches |

`signoff run` ends with `SIGNOFF OPEN` while rows stand in `signoff/pending`. That is not a sign-off.

## Use

The closed loop at typical, with its lock plot in `doc/img/lock_transient.png`:

    make loop

The tests, then `signoff run` on every configuration in `signoff/`, then the pending list:

    make test

One bench at one corner while designing: `make vco CORNER=ss_hot` (also `pump`, `duty`, `divider`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `ring`, `divider` and `pll_core` only connect leaves |
| `bench/` | the specification's benches (`vco.sp`, `pump.sp`, `duty.sp`), the scripts that run and read them (the loop bench is `bench/loop.py`), block benches in `bench/blocks/`, behavioural stand-ins for debugging the loop in `bench/behavioural/`, and the crossing corners in `bench/crossings.toml` |
| `model/` | the sampled z-domain loop model (`model/loop.py`) |
| `rtl/` | the control logic in SystemVerilog, top `pll_ctrl` |
| `signoff/` | `pll.toml`, the locked limits `pll.limits.toml`, and `pending` |
| `tests/` | pytest tests of the measurement and model code, the cocotb bench of the logic in `tests/logic/`, and fault patches in `tests/faults/` |
| `doc/` | the design review, design notes and plots |
