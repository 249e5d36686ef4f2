# Loop filter too slow to settle a phase step

## What failed

With the planned filter (1.3 kOhm, 0.5 nF, 15 pF) the transistor loop at tt settled a 500 ps phase
step to within 50 ps only after about 0.8 us. The closed loop has a real pole close to the
filter's zero at 0.24 MHz, and the step response keeps a tail of 40 to 55 ps at 0.5 to 0.6 us even
when vctrl starts exactly at lock (a sampled model of the loop, with the ring's measured 2.0 per
volt, gives the same). Any static phase error of the pump adds to that tail, and 0.8 us of the
whole transistor loop costs more than 30 minutes of CPU.

## Cause

Crossover sits only 5 to 8 times above the zero, so a fifth of the step is left to the slow pole,
whose time constant is near R times C1 (0.65 us).

## Fix

R is now 1.6 kOhm, C1 is 1 nF and C2 is 12 pF. The zero falls to 0.1 MHz and crossover rises by
a quarter, so the tail at 0.4 us falls to about 15 ps in the same model. Over K/f of 1.75 to 2.15
per volt the closed-loop -3 dB bandwidth stays at 0.024 to 0.035 of the reference at 50 and
100 MHz, inside the specification's 0.5 MHz to one twentieth of the reference, and the phase margin
with the sampling delay, a 50 MHz replica pole and 1 ns of delay rises to 66 to 73 degrees (from
63 to 66). C1 doubles in area. The hold path now has twice the capacitance to charge, and its
settling from either rail must be checked again with the sequencer's hold time.
