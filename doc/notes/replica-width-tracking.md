# Replica at half width did not track the ring

## What failed

The first replica_bias used a half-width copy of one delay_cell side (loads w=1.5 nf=1, pair w=2 nf=1, tail w=4 nf=2) to save a tail current. With every delay_cell held with one side fully on, its low output sat at 0.72 V while the replica sat at 0.81 V (vctrl 0.8 V, tt). The ring's swing then ran about 85 mV below vctrl, so the symmetric load was no longer symmetric.

## Cause

The kit's threshold adjustment (delvto) and its bin both depend on the instance's total width w, not on the width of a finger. A w=3 nf=2 device and a w=1.5 nf=1 device have the same finger but not the same threshold, so a half-width copy built by halving nf does not carry the same current density.

## Fix

The replica now repeats one side of delay_cell device for device (same w, l and nf). The low level of a held cell and the replica now agree to within 1 mV from vctrl 0.5 to 1.3 V. The cost is one extra tail current, about 220 uA at vctrl 0.8 V. A half-current replica must be built from parallel copies of the cell's own instances, never from scaled ones.
