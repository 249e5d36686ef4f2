# Corrector at code 32 cut the duty by 3.5 %

## What failed

In the dcc bench at tt, with a 50.7 % input from a kit buffer, the first corrector gave 47.1 % at code 32. Code 32 should give close to no correction, and the offset used up a third of the lower trim range.

## Cause

The pull-up of the starved stage ran about 20 % below the pull-down at mid code: 268 uA against 315 uA with the ramp held at mid supply. The lvt current source had only 0.5 V across it because the 4 um pfet switch in series dropped about 0.4 V, so the source sat at the edge of triode. The pull-down side has no such loss.

## Fix

The pfet switch (xmpt) was widened to 8 um. Code 32 then gives 50.4 % from the same 50.7 % input at tt, 48.9 % at ss_hot and 51.6 % at ff_cold.
