# CI over its CPU budget

## What failed

CI must stay under 200 CPU minutes so that a 2-core machine finishes it within 120 minutes. The
first CI run with the closed loop on transistors (`.ci/run` on a clean clone, 8 cores) took
224 CPU minutes of user time and 36 min 19 s of wall time. By bench, from the times of the run
folders:

| Bench | Runs | CPU minutes |
|---|---|---|
| duty | 18 (6 samples at each corner) | 143 |
| loop | 3 (one a corner, 100 reference cycles) | 40 |
| pump | 24 (8 samples at each corner) | 18 |
| pump again, for the mirror-leg fault | 24 | about 20 |
| vco | 3 | 3 |
| divider | 4 | 1 |

Runs side by side on 8 cores took 25 to 35 % longer than the same runs alone.

## Cause

The duty bench's trim search follows the logic's sequence: six bits, each decided by a swapped
pair of comparator decisions on the third and fourth comparator clocks after the code changes,
about 2 us of 800 MHz transient with the whole output path. The duty detector bench shows why the
wait is that long: its averager takes 200 to 240 ns to settle within 0.05 % of the supply after a
5 % duty step. The mirror-leg fault reran all 24 runs of the pump row, although that row fails
without the fault and so could catch nothing.

## Fix

- The fault now targets a project row on the charge_pump block bench (pump_current_match), which
  runs in 7 s a corner, passes without the fault (0.65 to 2.37 %) and fails with it (21.9 % at tt).
- The pump bench settles two cycles at its null estimate instead of three (15 % less CPU, nulls
  within 0.25 ps).
- The loop runs 80 reference cycles instead of 100.
- The duty bench uses KLU, which took 12 % less CPU at tt with the same band, control voltage,
  code and duty.

Tried and not kept: the duty bench with a 50 ps step limit instead of 25 ps took only 9 % less CPU,
and it moved the ring's frequency by 0.35 % and the tap error from 2 to 15 ps.

The second CI run after these cuts took 312 CPU minutes and 47 min 32 s. This machine was slower
during it: the same duty samples took 13 min each against 8 min in the first run, and a pump
bench alone took 55 s against 45 s earlier. The duty bench still takes 64 to 76 % of CI, and the
remaining cut must come from its search wait, which needs a faster averager or a wait taken from
its time constant.
