# Loop filter leakage and loop gain

## Filter as built

R is 1.95 kOhm of high-resistance poly. C1 is 25 MIM plates of 70 by 70 um (246 pF) and C2 is two
MIM plates (5.4 pF), every bottom plate on vdd. The zero sits at 0.33 MHz and the C2 pole near
15 MHz. The hold path is unchanged apart from the width of its switches. The loop is designed for
icp code 3.

| Corner | R | C1 | C2 | Hold path |
|---|---|---|---|---|
| tt | 1953 Ohm | 246.1 pF | 5.43 pF | 267 Ohm |
| ss_hot | 2326 Ohm | 275.1 pF | 6.09 pF | 364 Ohm |
| ff_cold | 1641 Ohm | 218.4 pF | 4.81 pF | 196 Ohm |

These come from the model bench's own filter fit and hold run (`measure_filter` and `measure_hold`
of bench/model.py) on the schematic, run alone in a scratch folder with each corner's kit header.

## Leakage of the varactor well

### What failed

C1 was twelve cap_var_lvt varactors (w=1000 l=8) in one shared n-well of about 1000 by 120 um, with
twenty MIM plates above. The well's junction to the substrate was a linear 8.3 pF capacitor, so
no bench saw its current. With the kit's ps2nw diode (area 120000 um^2, perimeter 2240 um) in place
of the capacitor, an operating point of the filter with hold low drew 40.05, 40.10 and 40.12 nA at
vctrl 0.5, 0.9 and 1.3 V, against 0.51 nA at 0.5 V without the diode (scratch deck in plain ngspice with the
kit's ngspice library at ss, 125 C, 1.71 V, schematic). At a gain at the null of 30 uA that is 27 ps
of static phase error at 50 MHz.

The diode could not be put in the cell. The library that signoff simulates with (the kit's
combined models) has no ps2nw model, and the instance stops every run with "unknown subckt".

### Cause

The junction's reverse current scales with the well's area, so it scales with the varactor
capacitance, about 57 pA for each pF at 125 C. The 0.5 nA that the filter may draw in lock would
allow under 10 pF of varactor, with the hold switches' leakage on top.

### Fix

- C1 is MIM alone, 246 pF in one layer of plates over about the same area as the old well. No
  well sits on the filter's nodes, so no junction diode is needed.
- The hold switches on the zero node are now w=10 (from 40) and those on vctrl w=1 (from 4), since
  C1 is a quarter of what it was. Their leakage is now the filter's whole DC current.

The loop_filter block bench now prints the DC current drawn at vctrl with hold low at 0.5, 0.7,
0.9, 1.1 and 1.3 V, from five filters held at those voltages. Two project rows hold its largest
value within 0.5 nA at ss_hot and with fast devices at 125 C and 1.71 V.

| Run (`signoff sim signoff/pll.toml loop_filter --samples 0`, schematic) | Filter current, 0.5 to 1.3 V | Hold settling | Preset |
|---|---|---|---|
| `--corner tt` | below 0.003 nA | 452 ns | 810 mV |
| `--corner ss_hot` | 0.138 to 0.154 nA | 636 ns | 772 mV |
| `--corner ff_cold` | below 0.002 nA | 306 ns | 876 mV |
| `--corner ss_hot --at temp=-40` | below 0.002 nA | 641 ns | 669 mV |
| `--corner ff_cold --at temp=125 --at vdd=1.71` | 0.245 to 0.311 nA | 406 ns | 825 mV |
| `--corner tt --at temp=125 --at vdd=1.71` | 0.181 to 0.208 nA | 506 ns | 805 mV |

The filter's capacitance at vctrl reads 251.5, 281.2 and 223.2 pF at tt, ss_hot and ff_cold. The
hold settles from either rail in under 0.65 us everywhere. At slow and cold, the deck of that run
rerun with its waveforms written shows a monotonic approach with no overshoot. At 25 C and -40 C
the filter current is a few picoamps.

At the gain at the null of icp code 3 with the pump as last measured (30 uA at ss_hot), 0.15 nA
costs 0.1 ps at 50 MHz. Note that at that gain the whole 3 ps of the budget for idle and filter
current is only 4.5 nA (3.8 nA at a gain 15 % lower), less than the pump's own 4.3 nA allowance
plus the filter's share, so the budget holds only if the new pump's gain at the null reaches
about 0.7 of 60 uA as planned.

## Loop gain

### Method

The figures come from the model (model/loop.py, `lock_point` and `loop_figures`), over references
of 50 to 100 MHz in 1 MHz steps, each at the lock voltage of the band that the band rule picks and
with the filter taken at that voltage, as bench/model.py sweeps them. The parameters are those of
tests/cases/loop_tt.json, loop_ss_hot.json and loop_ff_cold.json with these changes:

- pump_gain 0.66, 0.71 and 0.76 at tt, ss_hot and ff_cold (the last CI run's measurement, not the
  files' 1.03, 0.95 and 0.88), and each also 15 % lower, since the gain at the null of the pump
  with series switches is not known yet;
- icp code 3 (54.0, 42.1 and 68.5 uA in the files);
- R, C1 and C2 as listed above for the final design, or the files' values scaled for the
  candidates.

The lock time comes from `python3 -m tests.logic.lock_time FILE REFERENCE_MHZ` (pll_ctrl in
Icarus against the model). The RTL still resets the pump code to 1, so in these scratch files
code 1's current was replaced by code 3's.

### Candidates

Scales apply to the landed filter as measured at each corner (1.63 kOhm, 0.98 nF, 12.1 pF at tt).
Each entry gives the measured pump gain, then the gain 15 % lower.

| R | C1 | C2 | Highest ratio (ff_cold) | Lowest margin | Lock at ss_hot, 58 to 62 MHz |
|---|---|---|---|---|---|
| x1.3 | x0.5 | x0.6 | 0.0433, 0.0361 | 67.7, 69.8 deg | up to 18.14 us, 19.31 us |
| x1.3 | x0.3 | x0.45 | 0.0437, 0.0371 | 69.5, 69.4 deg | up to 17.43 us, 18.33 us (59.5 MHz) |
| x1.2 | x0.25 | x0.45 | 0.0416, 0.0357 | 66.6, 65.0 deg | up to 17.28 us, 17.44 us |

The lock time sets C1. After the band search the loop must slew C1 from the hold preset to the
lock voltage, and lock asserts only on whole windows of 64 reference cycles, so a slower pull-in
costs a whole window (about 1.1 us at 60 MHz). The margin and the bandwidth move little with C1
while the zero stays well below crossover. We took the last row. A C1 of MIM follows the cap
corner (+11 % at ss_hot, -11 % at ff_cold) where the varactors did not, so the design was checked
again below with the filter as measured at each corner.

### Result with the measured filter

| Corner | Pump gain | Highest ratio | Lowest bandwidth | Lowest margin | Longest lock, 50 to 100 MHz |
|---|---|---|---|---|---|
| tt | 0.66 | 0.0351 (79 MHz) | 1.62 MHz | 68.5 deg (50 MHz) | 18.97 us (50 MHz) |
| ss_hot | 0.71 | 0.0359 (90 MHz) | 1.28 MHz | 68.7 deg (58 MHz) | 18.99 us (50 MHz) |
| ff_cold | 0.76 | 0.0425 (56 MHz) | 1.98 MHz | 66.8 deg (50 MHz) | 18.24 us (52 MHz) |
| tt | 0.56 | 0.0297 (79 MHz) | 1.40 MHz | 66.9 deg (51 MHz) | 18.97 us (50 MHz) |
| ss_hot | 0.60 | 0.0299 (90 MHz) | 1.11 MHz | 67.3 deg (58 MHz) | 18.99 us (50 MHz) |
| ff_cold | 0.65 | 0.0366 (56 MHz) | 1.72 MHz | 65.1 deg (50 MHz) | 18.24 us (52 MHz) |

At ss_hot from 58 to 62 MHz in 0.5 MHz steps the lock takes at most 17.30 us, and 17.43 us with the
gain 15 % lower. The lock sweep over 50 to 100 MHz used 23 references. The longest locks, at 50 and
52 MHz, are set by the sequencer's 300 cycles of hold and its four band counts, not by the loop.

### Sensitivity to the pump gain

The ratio scales about as the pump gain. With a gain of 0.85 of the DC current at every corner the
highest ratio is 0.046, 0.044 and 0.047 at tt, ss_hot and ff_cold, and with the files' 1.03, 0.95
and 0.88 it is 0.058, 0.050 and 0.049 (model, same sweep), over the specification's 0.05 at tt. If
the new pump's gain at the null comes out above about 0.9, R must come down in proportion, which
moves the margin and the lock time little.

Until the benches and the RTL move to code 3, the loop runs this filter at code 1. With the measured
gains that gives a highest ratio of 0.025, 0.025 and 0.031, a lowest bandwidth of 1.21, 0.96 and
1.47 MHz and a lowest margin of 64.9, 65.6 and 62.7 degrees at tt, ss_hot and ff_cold, and at 50 MHz
a lock in 18.97, 18.99 and 17.59 us (model, same files).

### Supply pushing

`signoff sim signoff/pll.toml supply --corner tt --samples 0` (schematic) gives 1.58 % for the
100 mV step (1.85 to 1.75 V and back), against the 1.78 % recorded in the note "Supply pushing at
the limit" with the varactor well, whose 8.3 pF held the zero node to vss.

### Gain at the null from the pump bench

Once the model bench took its pump figures from the pump bench's circuit, the gain at the null read
0.97 to 1.0 of the DC current instead of 0.66 to 0.76, as the sensitivity above foresaw. With the
filter above, the highest ratio came out 0.0585, 0.0597 and 0.0646 at tt, ss_hot and ff_cold, over
the specification's 0.05 (model bench, schematic). R was brought down by 0.65 and C1 and C2 raised
by the same factor, so the zero and the C2 pole stay where they were while the crossover falls:

| Filter | R | C1 | C2 | Highest ratio | Lowest margin | Lowest bandwidth |
|---|---|---|---|---|---|---|
| before | 1.95 kOhm | 246 pF | 5.4 pF | 0.0585 to 0.0646 | 66.0 deg | 1.97 MHz |
| as built | 1.27 kOhm (l=4.31) | 374 pF (38 plates) | 8.3 pF | 0.0359 to 0.0409 | 66.2 deg | 1.32 MHz |

The second row is `signoff sim signoff/pll.toml model --corner tt,ss_hot,ff_cold --samples 0` on
the schematic with the model bench that reads the pump bench's circuit. With its parameters the
RTL locks at ss_hot in 16.35 to 16.98 us from 58 to 62 MHz, and in 19.01 us at 50 MHz, where the
hold and the band counts set the time (pll_ctrl in Icarus against the model). The hold settles in
471 to 978 ns and the filter draws at most 0.31 nA at the fast and hot crossing (loop filter block
bench at the three corners).
