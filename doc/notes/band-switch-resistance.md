# Band steps out of order with small switches

## What failed

With band switches of w=0.5, 1 and 2 um, the step from band 1 to band 2 (1.62x) was larger than the step from band 0 to band 1 (1.56x) at vctrl 0.8 V, tt. Binary-weighted capacitors should give steps that shrink monotonically with the code.

## Cause

The switch resistance is in series with each MIM capacitor. The 0.5 um switch for the 24 fF unit was a large share of the capacitor's impedance near 1 GHz, so bit 0 added only about 65 % of its capacitance in the fast bands and nearly all of it in the slow ones.

## Fix

The switches were doubled to w=1, 2 and 4 um. With the final 27 fF unit the steps fall with the code (1.79, 1.52, 1.33, 1.27, 1.20, 1.17 and 1.14 at tt). The extra drain junction lowers band 0 at vctrl 0.8 V by about 10 %.
