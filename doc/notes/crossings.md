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

The crossings were run twice: first on the first landed ring (section Before the scaled ring),
then on the ring scaled three times with the converter's resistor-biased tail, the sized pump
reference start-up and the extracted pump (section On the scaled ring).

## On the scaled ring

Every bench ran on the schematic cells with the pump's merged extraction (`make pex`), in a copy of
the tree at the commit that scaled the ring. `make crossings JOBS=6` ran every block bench once.
Its run folder was lost when the machine was shut down, and only the figures copied from its log
before that were kept, so the cheap benches were run again at the same commit with `signoff sim
bench/crossings.toml divider dcc d2s comparator duty_detector pfd charge_pump bias loop_filter supply
--corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0` and gave the figures below. In the
first run the vco bench at ss_cold and ff_rc_high and the ring start bench at ff_hot_low and
ff_rc_high with -40 C reached their CI time-outs (7 and 3 minutes) with six runs sharing the machine,
so `bench/crossings.toml` now gives every bench three times its CI time-out (`patience = 3`), and
`signoff sim bench/crossings.toml vco ring_start --corner ss_cold,ff_rc_high,ff_hot_low --samples 0`
and the ring start bench at ss_rc_low ran again; each finished within its CI time-out.

signoff applies every row of `signoff/pll.toml` at each crossing, and a row with its own temperature
or supply (the `_cold` and `_hot_fast` rows) runs the bench again at the crossing with that setting,
so the ring start and converter benches also ran at the mixed settings given in brackets.

| Bench | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| divider, failing inputs from 1.6 GHz to 40 MHz | 0 | 0 | 0 | 0 |
| pfd, reset pulse (over steering slew) | 517 ps (0.68) | 381 ps (0.49) | 503 ps (0.69) | 302 ps (0.68) |
| comparator, decision time | 0.59 ns | 0.42 ns | 0.56 ns | 0.31 ns |
| duty_detector, gain | 17.0 mV/% | 17.2 mV/% | 17.0 mV/% | 18.9 mV/% |
| dcc, duty at code 32 | 48.8 % | 51.3 % | 50.3 % | 49.8 % |
| d2s, extra edges at 1.6 GHz, 400, 40 and 10 MHz | 0 | 0 | 0 | 0 |
| d2s, duty at 40 MHz | 49.7 % | 49.8 % | 49.8 % | 49.7 % |
| d2s, duty at 10 MHz (row d2s_duty_cold, every setting) | 49.90 to 50.20 % | | | |
| charge_pump, up against down at 0.9 V (over the range) | 0.06 % (0.42) | 0.43 % (2.12) | 0.03 % (2.27) | 0.50 % (0.91) |
| bias, pump reference from the supply ramp | 509 ns | 409 ns | 444 ns | 195 ns |
| loop_filter, hold settling from either rail | 978 ns | 621 ns | 708 ns | 677 ns |
| supply, pushing for 100 mV | 1.80 % | 0.69 % | 0.79 % | 0.94 % |
| vco, f_bottom, f_top, band overlap | **stops** | 112 MHz, 2552 MHz, 72.3 % | 35.4 MHz, 1774 MHz, 86.7 % | 54.8 MHz, 3487 MHz, 78.4 % |
| vco, weakest band's reach from the preset | **stops** | 1.36 | met (row band_reach) | 1.84 |
| ring_start, band 7 at 1.3 V from power-up | **no start** | 75.5 ns (91.3 ns at -40 C) | 112.7 ns (664 ns at -40 C) | 95.8 ns (89.0 ns at 125 C, 1.71 V) |

At slow devices, 125 C, 1.71 V and high-resistance passives the ring start bench gave 175.2 ns. The
vco bench at ss_rc_low printed every band's reach in the first run's log; its lowest was not copied
before the run folder was lost, and the row band_reach was met there.

## Findings on the scaled ring

- Mended since the first run: the converter follows every case at every crossing (design note
  "Converter at the crossings"); the pump's reference reaches its current within 1 us of the supply
  ramp at every crossing (design note "Bias start-up from a supply ramp"); supply pushing is within
  2 % at every crossing, and the supply bench gives a result at ff_rc_high; the ring starts in band
  7 at vctrl 1.3 V at ss_rc_low, ff_hot_low and ff_rc_high, and at both settings of each.
- Not mended: with slow devices at -40 C and 1.71 V the ring still does not start in band 7 at vctrl
  1.3 V within the ring start bench's run (row ring_start_cold, design note "Replica-bias loop had no
  phase margin", section Scaled ring). In the vco bench there, bands 0 to 5 do not oscillate at
  vctrl 1.3 V and band 0 not at 1.2 V, so the bench prints no range figures; bands 6 and 7 at 1.3 V
  oscillate faster than at 1.2 V, which is not a proper tuning curve either. From 0.5 to 1.1 V every
  band oscillates, band 0 spans 1738 to 176 MHz and band 7 reaches down to 10.2 MHz, so the output
  range itself is covered. A loop that drove vctrl that high would see no feedback edges; the PFD
  would then pump up, which lowers vctrl and speeds the ring, but no bench has run that case.
- The row zero_resistor_fast, set for fast devices with typical passives, reads 1420 Ohm against its
  1330 Ohm at ff_rc_high, where the passives are high: the same resistor gives 1134 to 1420 Ohm over
  the crossings, all within the row zero_resistor. Its bound comes from the loop model at ff_cold
  with that corner's C1 and C2, and the high-resistance crossing also has larger capacitors, which
  the model has not been run with.
- The ring start bench at slow devices and -40 C with low-resistance passives needs 664 ns in band 7
  at 1.3 V, against the row's 800 ns.
- The pump's full-range up-against-down figure is 2.1 to 2.3 % at the hot crossings, from the end of
  the control range at 1.3 V; at 0.9 V it stays under 0.5 %.

## Before the scaled ring

The divider, PFD, comparator, duty detector, DCC and converter ran on the cells as they stood before
the filter moved to vdd. The pump, bias and loop filter ran after the pump's attempt 16. The vco,
ring start, converter and supply benches ran on the cells of the first landing with the filter on
vdd.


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

### Findings then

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

The bold entries stood in the pending list; the section Findings on the scaled ring says which are
mended.
