# Duty bench B decision after the swap

## What failed

The first fast trim search and a check run that clocked every decision late (A 280 ns after the
code moved, B 75 ns after the swap, as the old bench did) ended one code apart on two of six
samples at ss_hot: codes 44 and 38 against 43 and 37, about 0.38 % of duty each. Both
differences came from bits whose code lay within a few millivolts of the threshold.

## Cause

The input swap of the comparator shares charge between the averager and the pair's gates, and
its switches inject charge, so the averager moves when the swap changes and recovers with its
60 to 70 ns time constant. The logic clocks B 40 ns after the swap. The fast search clocked B
10 ns after it and the check run 75 ns after it, so near the threshold B could differ from the
logic's. On sample 5 the fast search also clocked A with the averager 1.7 mV from its final
value, where the logic's 280 ns leaves about 0.5 mV.

## Fix

B now follows the swap by 40 ns in the search and in the check run, as in the logic. A waits
until the averager is within 0.03 % of the supply of its final value, unless it already lies on
the same side of ref_half as that value by more than the offset bound. Both samples then end at
the same codes in the fast search and in the check run (44 and 37). With B 40 ns after the swap
sample 4 ends at code 44 (50.04 %), which the old bench, with B 75 ns after it, did not reach.
