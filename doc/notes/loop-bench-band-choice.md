# Band and preset of the loop bench

## What failed

The loop bench chose its band as the one nearest 800 MHz at a fixed 0.8 V, the plan's hold voltage,
from runs of the ring with light loads. The logic keeps a band by its count rule instead, at
whatever voltage the filter holds, and the filter is being changed to hold at a fixed drop below
vdd. The two choices part where a band needs a large climb, so the bench could judge a lock point
that the part never uses.

## Fix

- A DC operating point of `loop_filter` with hold asserted gives the hold voltage at the corner.
- Each band runs in the whole core with hold asserted, so its own filter holds vctrl and the ring
  sees the core's loads. Bands run from the fastest down until one counts under 64.
- The count is floor(64 f_ring / (8 f_ref)), as the fb_clk counter reads it, and the band rule of
  the model (`pick_band`, the same rule as the RTL's) keeps a band.
- vctrl for 800 MHz is then found by a secant in the whole loop opened after the pump, starting
  from the held point of the kept band.

## Results

Schematic, from `signoff sim signoff/pll.toml loop` at each corner.

| Corner | Hold voltage | Counts at hold (band: count) | Band kept | vctrl for 800 MHz |
|---|---|---|---|---|
| tt | 0.786 V | 0: 112, 1: 68, 2: 46 | 1 | 0.823 V |
| ss_hot | 0.751 V | 0: 87, 1: 52 | 0 | 0.925 V |
| ff_cold | 0.821 V | 0: 156, 1: 101, 2: 69, 3: 53 | 2 | 0.865 V |

At ss_hot band 1 counts 52, under 56, so it would have to climb more than 1.14 times, and the
rule keeps band 0, which locks 0.17 V above hold. Scaled to 0.8 V with the measured gain of about
2.1 per volt, the old rule of the nearest frequency at 0.8 V picks the same band at each corner,
narrowly at ff_cold (band 2 near 908 MHz against band 3 near 701 MHz). That is an estimate from
these figures, not a run of the old rule.
