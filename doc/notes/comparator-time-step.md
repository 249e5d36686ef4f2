# Comparator decisions scattered under coarse time steps

## What failed

A mismatch run of 20 comparators on a slow input ramp, with the time step allowed to grow to 1 ns, gave outputs that changed 9 to 21 times over 60 decisions, some of them at 6 mV of overdrive. Several instances also flipped at exactly the same input, which pointed at the simulator rather than the devices.

## Cause

The latch regenerates in well under a nanosecond after the clock edge. With steps of up to 1 ns the regeneration was resolved by a few points only, so the truncation error decided the race.

## Fix

Every transient that reads the comparator holds the step to 50 ps or less: the comparator bench runs at 50 ps and the duty bench at 25 ps. With 50 ps the same four mismatched instances switched once each, cleanly, on the same ramp. The comparator bench moved from 1 ns to 50 ps steps.
