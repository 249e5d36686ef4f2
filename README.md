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

| Row (limit) | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|
| range_bottom, lowest band at 1.3 V (at most 400 MHz) | 34.4 MHz | 25.1 MHz | 69.6 MHz | vco | schematic |
| range_top, highest band at 0.5 V (at least 800 MHz) | 2026 MHz | 1453 MHz | 2904 MHz | vco | schematic |
| band_overlap (at least 10 %) | 85.5 % | 84.8 % | 84.6 % | vco | schematic |
| static_phase_error without mismatch (at most 40 ps) | 53.4 ps | 244.9 ps | 38.7 ps | pump, `--samples 0` | schematic |
| static_phase_error under mismatch (at most 40 ps) | MISMATCH_TT | MISMATCH_SS | MISMATCH_FF | pump, 8 samples a corner | schematic |
| duty_cycle after trim, without mismatch (50 +/- 1.5 %) | 49.79 % | | | duty, `--samples 0` | schematic |
| duty_cycle under mismatch | DUTY_TT | DUTY_SS | DUTY_FF | duty, 6 samples a corner | schematic |
| tap_error under mismatch (at most 20 ps) | TAP_TT | TAP_SS | TAP_FF | duty, 6 samples a corner | schematic |
| power at 800 MHz in lock (at most 20 mW at tt) | 5.94 mW | 4.07 mW | 8.06 mW | loop | schematic |
| lock_typical and lock_corners, peak error over the last ten reference cycles (at most 50 ps) | 25.3 ps | 57.1 ps | 41.3 ps | loop | schematic |
| final error and its drift over the last ten cycles | -23.3 ps, +2.2 ps | -55.4 ps, +2.0 ps | -40.9 ps, -0.4 ps | loop | schematic |
| loop bench CPU time | 10.8 min | 11.5 min | 12.5 min | loop | |

The vco, pump (without mismatch) and loop figures come from `signoff sim signoff/pll.toml BENCH
--corner CORNER` runs of the committed design. The figures under mismatch come from the CI run of
`signoff run signoff/pll.toml` on a clean clone. The rows of the loop model, the logic and its flow
are not built yet. static_phase_error, duty_cycle, tap_error and lock_corners at ss_hot are not
met, and stand in `signoff/pending` with their reasons.

Every figure is from schematics with junction areas and estimated wire loads. No layout has been
drawn yet. Figures that are not met, and every part of the statement of work not built yet, are
listed in `signoff/pending`.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed off |
| ngspice 45 with the SKY130 kit under `$PDK_ROOT` | every bench |
| Python 3 with numpy, matplotlib and pytest | measurement, plots and tests (`make deps` installs them from PyPI) |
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
| `bench/` | the specification's benches (`vco.sp`, `pump.sp`, `duty.sp`), block benches in `bench/blocks/`, and behavioural stand-ins for debugging the loop in `bench/behavioural/` |
| `model/` | measurement scripts that the benches run, and the loop bench (`model/loop.py`) |
| `signoff/` | `pll.toml`, the locked limits `pll.limits.toml`, and `pending` |
| `tests/` | pytest tests of the measurement code, and fault patches in `tests/faults/` |
| `doc/` | the design review, design notes and plots |
