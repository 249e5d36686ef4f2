# Fingered devices mis-modelled in scratch decks

## What failed

In scratch decks that loaded the kit without ngspice's hsa compatibility mode, a device drawn with several fingers carried a different current from the same number of single-finger devices. An nfet of 3.36 um in eight 0.42 um fingers gave 36 % less current per micron than one 0.42 um finger, some pfet cases were off by a factor of four, and a 6.72 um nfet in sixteen fingers stopped the run with a negative mobility.

## Cause

Without hsa mode ngspice picks the model bin from the total width instead of the finger width. The kit bins width at 0.42, 0.55, 1, 3, 5 and 7 um, so a fingered device is evaluated with a bin fitted to much wider devices.

## Fix

`signoff sim` writes `set ngbehavior=hsa` into its own spinit, and with it the bin follows the finger width: the same table gives equal current per micron for 1 to 32 fingers. Scratch decks now set the same mode. The binary weights of the dcc keep nf equal to their weight, which is exact under hsa.
