# Converter at the crossings

## What failed

At the crossings (design note "Runs at the crossings") the converter's block bench gave no output at 40 MHz with fast devices, -40 C, 1.89 V and high-resistance passives (ff_rc_high), and 32.2 % duty at 40 MHz with slow devices, -40 C and 1.71 V (ss_cold). The vco bench at ss_cold stopped on converter edge counts one more or one less than the ring cycles in the slow bands at 1.0 to 1.3 V (design note "vco bench at slow devices and -40 C").

## Cause

We found three separate things.

- The tail's gate sat at vdd, so its current followed the ring's common mode. From vctrl 1.1 V up the pair ran into triode (drains 0.16 V above the tail at tt) and amp no longer rested near the first inverter's trip point. A DC sweep of the differential input in a scratch deck put the trip point between +13.5 and -36 mV over the seven corners and a common mode of 1.1 to 1.55 V. At ff_rc_high the output therefore rose before the input crossed, and the bench, which looked for the output edge only after the input edge, reported no output. The converter toggled there all along.
- At ss_cold the stage in the bench cannot follow 40 MHz at vctrl 1.3 V. It gives 37 mV of differential swing at 18 to 27 % duty, so that case says little about the converter. The ring itself runs the slow bands there at about 4 to 7 MHz, with about 0.2 V of swing at vctrl 1.3 V.
- In the vco bench the converter gave one edge for every ring cycle in every failing run. The bench counts converter edges in a window bounded by the ring's own rising edges, and in the slow bands a step is 1.3 to 4.9 ns against a converter delay under 1 ns. An edge at either end of the window then falls inside or outside at random.

## Fix

The converter keeps its structure (nfet pair, lvt diodes, mirrored output branch, two inverters) with these changes.

- A resistor and a long nfet diode set the tail current, 55 to 88 uA over the corners whatever the common mode.
- The pair is w=2 l=0.3, twice the old gate area. Under mismatch this cuts the converter's offset by about a third against l=0.15, and the ring sees twice the gate load.
- Both pmos copies (xm5, xm6) are two fingers of their diode and the nmos mirror is 1:1, so amp is pulled up and down by equal currents and d1 and d2 carry equal loads. The nmos mirror is l=0.3, since at the minimum length the offset nearly doubled.
- With the inputs equal, amp rests at the level of nd. The first inverter's pull-up is lvt like xm5, so its trip point follows nd over the corners, and its width (1.2 um) centres the duty at the fastest band.
- The output inverter is unchanged.

The block bench gained a 10 MHz case at band 7 and vctrl 1.3 V, which gives the stage about 0.2 V of swing at ss_cold as the ring has there. It caps the step at 100 ps (at a hundredth of the period the 40 MHz case placed edges up to 70 ps off), looks for each output edge from a quarter period before its input edge, prints the input's own duty, and counts output against input rising edges after the settling.

The vco bench counts converter edges in a window half a ring period earlier than the ring's edges. A converter edge within half a period of its ring edge is then counted once wherever the steps fall, and a converter that stops is still refused. A test case with a converter edge in the ring's time step fails on the old window and passes on the new.

## Results

Block bench, duty at each case (input duty in brackets), old cell and new cell on the revised bench (`signoff sim signoff/pll.toml d2s --corner tt,ss_hot,ff_cold --samples 0` and `signoff sim bench/crossings.toml d2s --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0`, schematic). Every case that toggles gives one output edge per input cycle.

| Corner | 1.6 GHz old | 1.6 GHz new | 400 MHz old | 400 MHz new | 40 MHz old | 40 MHz new | 10 MHz old | 10 MHz new |
|---|---|---|---|---|---|---|---|---|
| tt | 48.3 (47.0) | 46.0 (46.9) | 50.1 | 50.0 | 50.6 | 49.7 | 50.2 | 49.9 |
| ss_hot | 39.9 (45.0) | 35.7 (44.8) | 48.6 | 49.6 | 48.9 | 49.4 | 49.7 | 49.8 |
| ff_cold | 51.9 (48.8) | 48.6 (48.8) | 50.5 | 50.0 | 51.0 | 49.8 | 50.2 | 50.0 |
| ss_cold | 26.5 (32.4) | no output (32.4) | 48.9 | 48.4 | 32.0 (27.1) | 26.6 (27.0) | 51.1 | 49.9 |
| ff_hot_low | 52.1 (48.4) | 48.0 (48.3) | 50.9 | 50.3 | 50.5 | 49.8 | 50.1 | 49.9 |
| ss_rc_low | 41.7 (46.0) | 43.6 (45.8) | 49.0 | 50.2 | 49.1 | 49.8 | 49.8 | 50.0 |
| ff_rc_high | 51.3 (48.3) | 46.9 (48.3) | 50.6 | 49.8 | 51.3 | 49.7 | 50.3 | 49.9 |

- Rise and fall delays at 40 and 10 MHz differed by up to 320 ps at ff_rc_high and 1130 ps at ss_cold. They now differ by at most 155 ps at any corner, and by 76 ps at ss_cold at 10 MHz.
- The 1.6 GHz case is beyond the ring at the slow corners (1.45 GHz at ss_hot and 1.40 GHz at ss_cold, band 0 at 0.5 V). There the stage delivers 0.28 V at 32 % duty at ss_cold, and the new converter misses four of its edges. Driven by the ring itself at band 0 and 0.5 V (scratch deck, four converters on the ring), the new converter gives 47.9 to 52.3 % at all seven corners up to 2.84 GHz. The old one gave 52.7 to 57.7 % at tt, ff_cold and ss_cold.
- Supply current at 400 MHz is 132 to 199 uA (old 90 to 198 uA), 166 uA at tt (old 134 uA).
- The trip point's corner spread is now -1.3 to +3.6 mV over the same DC sweep. Over 20 mismatch samples at tt it has a sigma of 13.6 mV. The old cell gave 27.5 mV over the 16 samples inside the sweep's 60 mV, with the other four beyond it.
- Over 8 mismatch samples of the block bench at tt (`signoff sim signoff/pll.toml d2s --corner tt --samples 8`, schematic) the 400 MHz rise delay has a sigma of 12.4 ps (old 35.7 ps) and the 400 MHz duty 1.1 % (old 3.3 %).
- No hysteresis: DC sweeps up and down trip within 0.1 mV of each other.

The duty bench at tt without mismatch (`signoff sim signoff/pll.toml duty --corner tt --samples 0`, schematic) reads duty_cycle 49.70 % and tap_error 2.53 ps, against 49.79 % and 1.04 ps on the old cell, both on trim code 26. With 4 mismatch samples at tt (`--samples 4`) tap_error is 5.4 to 15.2 ps against 22.2 to 48.7 ps on the old cell, and the untrimmed duty 50.3 to 52.2 % against 44.1 to 55.4 %.

Supply pushing (`signoff sim signoff/pll.toml supply --corner tt,ss_hot,ff_cold --samples 0 --schematic`) rises from 1.58, 1.44 and 1.43 % to 1.84, 1.71 and 1.63 %, still under the 2 % row. The tail's current source gives about 0.16 points of it at tt (1.68 % with the old tail in the new cell), and the pair's and tail's sizes almost none.

vco bench with the new cell: at ff_cold (`signoff sim signoff/pll.toml vco --corner ff_cold --samples 0`, schematic) the converter follows every band and vctrl up to 2821 MHz and the rows are met (reach 1.636). At ss_cold (`signoff sim signoff/pll.toml vco --corner ss_hot --at temp=-40 --samples 0`, schematic) the converter now follows every point that oscillates, on the new cell and on the old cell's run alike. The bench still stops there, because bands 0 to 3 do not oscillate at vctrl 1.3 V, which belongs to the ring. The run took 289 s with ngspice started directly (the old cell's run took about 370 s from signoff). Started from signoff beside another of our runs it passed the bench's 7 minutes, because ngspice takes about three times the steps in the long retried runs at 1.3 V with the new cell.

## Open

- The ring's bands 0 to 3 at vctrl 1.3 V at ss_cold.
- Supply pushing at ss_cold with the new cell, which we have not run. The converter now takes about 0.2 points more of the 2 % at the CI corners.
- The pair's gate area sets most of the remaining offset. A larger pair waits on the ring's scaled-up stages, which also shrink the converter's share of the ring's load.
