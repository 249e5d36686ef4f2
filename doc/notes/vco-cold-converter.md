# vco bench at slow devices and -40 C

## What failed

The vco bench at the crossing of slow devices, -40 C and 1.71 V (`signoff sim signoff/pll.toml vco --corner ss_hot --at temp=-40`, schematic) stops in its post-processing: in the slow bands at high vctrl the converter gives one edge more or less than the ring cycles it should follow (band 7 at 1.1 V: 5 converter edges for 4 ring cycles; bands 1, 4 and 6 near 1.0 to 1.3 V also miss). The bench as it stood before the filter moved to vdd fails the same way at this crossing (band 7 at 1.2 V), so the filter change did not cause it. The run also takes 206 to 378 s of CPU, because many points are retried.

## Cause

Not settled. At -40 C and 1.71 V the ring's swing in the slow bands is smallest at high vctrl, and the converter then misses or doubles edges on the slow, shallow crossings.

## Fix

None yet. The reach figures at this crossing were read from the same run's files: the preset settles at 0.654 V and the weakest band (band 0) reaches 1.37 times its frequency at the preset at 0.5 V, above the 64/56 that the band rule needs. The converter at this crossing belongs with the other crossing runs that remain open.
