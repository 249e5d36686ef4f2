# Loop bandwidth above the ceiling at icp code 3

## What failed

With the pump of series steering switches and the MIM filter (1.95 kOhm, 246 pF, 5.4 pF at tt), the
model bench reads the highest bandwidth-to-reference ratio over 50 to 100 MHz above the
specification's 0.05 at every corner:

| Corner | Highest ratio | At | Lowest bandwidth | Lowest margin | Pump gain at the null | DC current, code 3 |
|---|---|---|---|---|---|---|
| tt | 0.0585 | 79 MHz | 2.52 MHz | 69.4 deg | 56.3 uA | 58.7 uA |
| ss_hot | 0.0597 | 90 MHz | 1.97 MHz | 66.0 deg | 46.3 uA | 46.5 uA |
| ff_cold | 0.0646 | 67 MHz | 2.94 MHz | 69.2 deg | 78.4 uA | 73.7 uA |

Runs: `signoff sim signoff/pll.toml model --corner CORNER --samples 0 -j 1` at each corner
(schematic, pump runs at a 20 ps maximum step), run folders `model1_tt`, `model1_ss_hot` and
`model1_ff_cold`.

## Cause

The filter was sized for a gain at the null of 0.66 to 0.76 of the DC current, the figure of the
earlier pump (note "Loop filter leakage and loop gain"). The new pump's gain at the null is 0.96 to
1.06 of its DC current, so the loop runs about 1.4 times faster than planned. That note already
gives the ratio as about proportional to the pump gain and asks for R to come down in proportion
above a gain of 0.9. The gain at the null itself reads up to 10 % apart with where its pair of skews
falls (note "Pump figures of the model, from the pump bench's circuit"), and the ratio moves about
in proportion.

## Fix

The filter was changed, at code 3, with R at 0.65 of its value and C1 and C2 at 1/0.65 of theirs, so the zero and the C2 pole stay put (note "Filter leakage and loop gain", section Gain at the null from the pump bench). The model bench then reads a highest ratio of 0.0359 to 0.0409 with at least 66.2 degrees. The study below, made before that change, compared the other levers. From
the same parameter files (model alone, no new simulation), with the filter and replica pole taken
at each reference's lock voltage:

| Change | tt | ss_hot | ff_cold | Lowest margin |
|---|---|---|---|---|
| none (code 3) | 0.0585 | 0.0597 | 0.0646 | 66.0 deg |
| icp code 2 | 0.0476 | 0.0484 | 0.0533 | 68.2 deg |
| icp code 1 | 0.0374 | 0.0375 | 0.0428 | 66.8 deg |
| R x0.8 at code 3 | 0.0451 | 0.0450 | 0.0524 | 65.6 deg |
| R x0.75 at code 3 | 0.0422 | 0.0416 | 0.0498 | 64.1 deg |

Another code scales the measured gain at the null by the ratio of the DC currents. Code 1 brings
every corner near the plan's 0.04 with margin to spare. The benches, the pump deck and the logic's
reset must then move to the same code, and the lock time must be run again at that code. A
smaller R alone needs about 0.7 of its value at ff_cold.
