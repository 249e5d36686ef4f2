# Ring bias came up slowly after power-down

## What failed

After pd fell, the ring took about 70 ns to start (band 7, vctrl 0.8 V, tt). vbn rose at about 16 mV/ns.

## Cause

In power-down the amplifier output (aout) is pulled to vdd so that the vbn source is off. On release, the 10 uA amplifier must slew the 370 fF compensation capacitor down by about 1 V before the source conducts.

## Fix

A start-up path (xmsu1, xmsu2) pulls aout down while vbn is still low. Its pfet has its body tied to its source and a short channel, so it conducts while aout is more than about 0.7 V above vbn and is off in normal operation, where aout is at most 0.25 V above vbn. The nfet in series is gated by the inverted pd, so the path is open in power-down.

The first version tied the pfet's body to vdd and used l=0.5, which raised its threshold so far that it let go with aout still at 1.3 V and gained almost nothing. The fourth converter edge now comes 15 to 55 ns after pd falls at vctrl 0.8 V (ring_start bench, three corners, bands 0 and 7). vbn overshoots during start-up when the ring is slow (1.24 V against a final 0.71 V at vctrl 1.3 V) and settles in about 50 ns.
