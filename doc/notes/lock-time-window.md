# Lock time one lock window over at tt and ss_hot

## What failed

The first runs of the model bench, with loop parameters from block runs of the schematic at each
corner, gave these lock times at a 50 MHz reference from reset release (model, pll_ctrl in Icarus):

| Corner | lock_time_us | Reference cycles | Band |
|---|---|---|---|
| tt | 20.37 | 1019 | 3 |
| ss_hot | 20.41 | 1021 | 2 |
| ff_cold | 18.97 | 949 | |

The specification allows 20 us.

## Cause

The time is made of whole steps of the sequencer: 300 reference cycles of hold before the first
count (6 us at 50 MHz, since the hold is sized as 3 us at 100 MHz), four counts of the band search,
then the loop closes and lock asserts after four good lock windows of 64 cycles in a row. Where
the loop has settled inside the first window after it closes, lock comes at about 950 cycles (19 us).
At tt and ss_hot it has not, so lock asserts one window later, about 70 cycles or 1.4 us.

At tt the rule keeps band 3 at 50 MHz, because band 4 counts 55 at hold, under the 56 that allows a
climb. Band 3 runs 8.8 % fast at the hold voltage (435 MHz for 400 MHz), and its lock voltage of
0.827 V lies 42 mV above the hold voltage of 0.786 V, so the loop must pull in a large frequency
step before its first window.

We changed one measured parameter at a time and ran the same lock-time case (model):

| Change | tt | ss_hot |
|---|---|---|
| none | 20.37 us | 20.41 us |
| pump current of icp code 2 at code 1 (1.21 and 1.20 times) | 20.37 us | 19.01 us |
| hold voltage 20 mV higher | 18.99 us | 17.63 us |
| hold path resistance halved | 20.37 us | 20.41 us |

## Fix

Not made yet, because the hold preset of the loop filter is being rebuilt as a fixed drop below
vdd. The new preset should sit about 20 mV higher than 4/9 of vdd (about 0.45 of vdd at tt), nearer
the lock voltages that the band rule picks, and the lock time must be run again once it lands. A
hold counted in time instead of reference cycles would save 3 us at 50 MHz, but only with a hold
path that settles vctrl from vdd in 3 us at ss_hot (1.4 kOhm on 0.96 nF is a 1.35 us time constant
now).
