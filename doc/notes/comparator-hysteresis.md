# Comparator held its last decision over 1 mV

## What failed

In the comparator bench the first cut flipped at +1.1 mV with the swap low and again at +1.1 mV with the swap high, with ideal input sources and no mismatch. A real offset would change sign with the swap, so the comparator had about 1.1 mV of hysteresis at its input (about 10 mV at the latch).

## Cause

The latch outputs drove the holding nand pair directly. Each nand input's gate capacitance depends on whether its output is high or low, so the latch output tied to the held state carried the larger load, fell later, and favoured the old decision.

## Fix

Both latch outputs now drive a small inverter of their own, and the inverters set and clear a nor pair. The load on the latch no longer depends on the held state. Both flips moved to +0.05 mV, which is the half step of the bench's input ramp.
