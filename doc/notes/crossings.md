# Runs at the crossings

## Design

The CI corners pair slow devices with heat and fast devices with cold, and the passives follow the
devices. We ran each block's shortest bench once at the four crossings that those corners leave out,
with `make crossings` (`signoff sim bench/crossings.toml ... --samples 0`, schematic). The corners
are defined in `bench/crossings.toml`.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_rc_low | ss | 1.71 V | 125 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |

The divider, PFD, comparator, duty detector, DCC and converter ran on the cells as they stood before
the filter moved to vdd, and none of them has changed since. The pump, bias and loop filter ran
after the pump's attempt 16. The vco, ring start, converter and supply benches ran on the cells of
the final landing, with the filter on vdd.

## Results

| Bench | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| divider, failing inputs from 1.6 GHz to 40 MHz | 0 | 0 | 0 | 0 |
| pfd, reset pulse over steering slew | 2.74 | 2.04 | 2.51 | 1.74 |
| comparator, decision time | 0.59 ns | 0.42 ns | 0.56 ns | 0.31 ns |
| duty_detector, gain | 17.0 mV/% | 17.2 mV/% | 17.0 mV/% | 18.9 mV/% |
| dcc, duty at code 32 | 48.8 % | 51.3 % | 50.3 % | 49.8 % |
| d2s, converter at 40 MHz | 32.2 % duty | works | works | **no output** |
| charge_pump, up against down at 0.9 V | 0.64 % | 0.39 % | 1.46 % | 1.54 % |
| bias, pump reference 1 us after the supply ramp | **2.67 uA** | 9.75 uA | **2.95 uA** | 9.24 uA |
| loop_filter, hold settling from either rail | 1.79 us | 1.75 us | 1.61 us | 1.55 us |
| vco, band reach from the preset | **stops** | 1.38 | 1.26 | **stops** |
| ring_start, band 7 from power-up | **no start** | 45 ns | 56 ns | 54 ns |
| supply, pushing for 100 mV | **3.82 %** | 1.49 % | **2.58 %** | **no result** |

## Findings

- The converter (d2s) gives no output at 40 MHz with fast devices, -40 C and high-resistance
  passives, and a 32 % duty at slow and cold. 40 MHz lies below every band at the hold preset, so
  the loop never asks for it, but the vco bench counts the slow bands through the same converter.
  The vco bench therefore stops at ss_cold and ff_rc_high, with one converter edge more or less than
  the ring cycles in band 7 at 1.2 to 1.3 V.
- The ring does not start in band 7 at ss_cold within the ring start bench's run, at 0.8 V or 1.3 V.
  The replica bias's compensation capacitor now returns to vdd, which slowed the start at tt from
  33 ns to 121 ns in band 7 at 1.3 V.
- After the supply ramp, the pump's reference input at slow devices takes 1.3 to 1.5 us to reach its
  current (2.7 uA at 1 us, 8.4 uA by 1.5 us at ss_cold). The sequencer holds the loop for at least
  3 us before the pump is used, so the loop does not see it, and no row is set on it.
- Supply pushing is 3.82 % at ss_cold and 2.58 % at ss_rc_low, over the project's 2 %. The ring
  itself gives most of it at slow and cold (design note "Supply pushing at the limit").
- At ff_rc_high the supply bench stops in its operating point, where the varactor model overflows.
- The pump's full-range up-against-down figure reaches 88 to 95 % at the cold crossings, because
  the down current falls to 11 to 12 uA at one end of the control range, while the figure at 0.9 V
  stays under 1.6 %.

Every bold entry stands in the pending list until it is mended.
