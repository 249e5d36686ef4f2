# Lock on whole windows and a hold sized for 100 MHz

## What failed

Lock took 18.95 us at tt, 19.01 us at ss_hot and 17.59 us at ff_cold at a 50 MHz reference (logic bench before this change, model with pll_ctrl in Icarus, committed case files). The design review's case with the hold preset 20 mV low went over 20 us at tt and ss_hot (finding 33).

## Cause

- The lock detector counted windows of 64 reference cycles on a fixed grid. A phase miss early in a window still spent the rest of it, so lock came at the next whole window after the loop settled.
- The hold was 300 reference cycles, sized as 3 us at 100 MHz, and so 6 us at 50 MHz. The slowest hold settling measured in the last CI run is 977.6 ns (slow devices, -40 C, 1.71 V, transistors with the extracted pump).

## Fix

- While the loop is unlocked, a phase miss aborts the open count window and restarts the run of four windows, so lock asserts about 256 cycles after the last miss. Once locked, the detector judges whole windows as before and drops lock after two misses in a row.
- The hold is 128 reference cycles, 1.28 us at 100 MHz and 1.31 times the slowest settling. The rows hold_settling and hold_settling_cold now hold the settling to 1024 ns, the hold divided by 1.25.
- The bench checks that the first count follows at least 128 cycles of hold, in place of 3 us.

Lock times with the committed case files (model with pll_ctrl in Icarus, tests.logic.lock_time runs of this change):

| Reference | tt | ss_hot | ff_cold |
|---|---|---|---|
| 50 MHz | 14.29 us | 14.53 us | 14.15 us |
| 60 MHz | 12.46 us | 13.74 us | 11.89 us |
| 75 MHz | 9.99 us | 9.82 us | 9.42 us |
| 100 MHz | 7.23 us | 9.46 us | 7.19 us |

With the preset 20 mV low the logic bench gives 14.61, 14.75 and 14.35 us at 50 MHz, and with it 20 mV high 14.35, 14.43 and 14.35 us (tt, ss_hot, ff_cold). The case files carry pump gains that are older than the last CI run, so these times are not yet the ones that the lock-time row will judge.
