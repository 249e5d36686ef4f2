# Filter-resistor fault on the loop filter bench

## What failed

The filter-resistor fault (the zero resistor drawn at a tenth of its length) was caught by
phase_margin, a row of the model bench. The fault stage therefore reran the model bench at three
corners, about 18 CPU minutes, while the plan allows 10 CPU minutes for all faults together.

## Fix

The loop_filter block bench now reads the zero resistor at the filter's ports and the zero node.
A second filter with hold low has its vctrl stepped by 100 mV, from 0.85 to 0.95 V in 1 ns. Once
the edge is over, vctrl no longer moves and C2 takes no current, so the source's current flows
through R alone. The bench prints zero_resistor_ohm, the drop from vctrl to the zero node over that
current, 50 ns after the step. No device is probed, so an extracted filter can replace the
schematic.

The limits come from the loop model. From the parameter files of each corner (make model-params,
schematic), we scaled R alone, in the lock-point parameters and in the filter table by vctrl, and
kept C1, C2, the pump gain and the ring's curves. We then took the worst figures over every band and
reference from 50 to 100 MHz, as the model bench does. Below the lower edge the phase margin
falls under 55 degrees because the zero moves up toward crossover. Above the upper edge the
bandwidth rises over 5 % of the reference. The lowest bandwidth stays above 0.97 MHz inside the
range, so the 0.5 MHz floor never binds.

| Corner | C1 | C2 | R as built | Lowest R (margin 55 deg) | Highest R (ratio 0.05) | Row limits |
|---|---|---|---|---|---|---|
| tt | 374 pF | 8.3 pF | 1269 Ohm | 798 Ohm | 1685 Ohm | 800 to 1680 Ohm |
| ss_hot | 418 pF | 9.3 pF | 1505 Ohm | 921 Ohm | 1914 Ohm | 925 to 1910 Ohm |
| ff_cold | 332 pF | 7.4 pF | 1071 Ohm | 740 Ohm | 1333 Ohm | 745 to 1330 Ohm |

C1, C2 and the ring's gain move with the corner, so one range cannot serve all three. The range
at tt would pass 1505 Ohm at ss_hot, but it would also pass 1680 Ohm at ff_cold, where the loop is
already too wide above 1333 Ohm. Each corner therefore has its own row (zero_resistor,
zero_resistor_slow and zero_resistor_fast), and the fault is aimed at zero_resistor at tt.

## Results

Runs of `signoff sim signoff/pll.toml loop_filter --corner CORNER --samples 0` on the schematic,
with the filter as built (run folders `built-tt`, `built-ss_hot`, `built-ff_cold`) and on a copy
with the fault's patch applied (`fault-tt`, `fault-ss_hot`, `fault-ff_cold`):

| Corner | As built | With the fault | Row limits |
|---|---|---|---|
| tt | 1269.45 Ohm | 377.0 Ohm | 800 to 1680 Ohm |
| ss_hot | 1505.34 Ohm | 434.1 Ohm | 925 to 1910 Ohm |
| ff_cold | 1070.58 Ohm | 325.1 Ohm | 745 to 1330 Ohm |

The bench reads the same R as the model bench's ac fit of the filter's admittance, to the
displayed digits at all three corners. Under the fault each of the three rows fails at its own corner, not only the row the fault is aimed at.

`signoff sim --corner` judges every row at the corner it is given, so the run at ss_hot also
prints zero_resistor_fast as missed. That row is judged at ff_cold alone.

The added filter costs the bench about 0.5 to 1 CPU second a run. A single run at tt, rerun alone
with ngspice from its run folder, took 5.0 to 5.2 s of user time before the change (run folder
`main-tt`) and 5.7 to 6.0 s after it (`built-tt`).

## Aimed at a row of the model

The specification asks that one of the two circuit faults move a row of the model, and zero_resistor
is a row of a block bench. The fault is now aimed at phase_margin_typical, a copy of the phase
margin row held at tt alone, so that the fault stage reruns the model bench at one corner rather
than three. On a copy of the project with the patch applied, `signoff sim signoff/pll.toml model
--corner tt --samples 0` read a lowest phase margin of 30.3 degrees (at a 52 MHz reference) against
at least 55, with 5.8 CPU minutes for the run. The zero_resistor rows stay as block-bench rows.

The second circuit fault, tests/faults/divider_retimer_clock.patch, clocks the divider's retimer
from the first divide-by-two stage instead of the second. On a patched copy the divider bench read
fb_quad 12.4 to 13.0 % of a period after fb_clk at every input frequency against 25 +/- 10 %, six
errors, at tt and at tt, 125 C and 1.71 V, in 16 s of wall time (`signoff sim signoff/pll.toml
divider --corner tt --samples 0`). The fault is aimed at divider_range.
