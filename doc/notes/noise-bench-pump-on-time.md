# Pump on-time in the noise bench

## What failed

The noise bench read the pump's on-time from the drain current of the up output device, by its
schematic name (`@m.xpump.xm6...[id]`), in a transient of the PFD and pump in lock and in the
operating point of the pump noise run. An extracted pump keeps its net names but renumbers its
devices, so the probe would stop the noise bench once the pump is drawn.

## Fix

The PFD in lock now drives two pumps. One takes its up outputs and the other its down outputs, each
with the other half idle and its output held at vctrl through a sense source, so each output
current carries one half's pulses alone. A half's on-time is the charge of its pulses at the output
a reference cycle over its DC output current, which the pump noise deck reads in two operating
points with that half on and the other idle. The noise model takes the mean of the two on-times.
No bench of the loop, model or noise probes a device of the pump now.

The two extra operating points renumbered the noise deck's plots, and the first scratch run
stopped with "no such plot named noise1". Each noise run now writes the plot before the one it
leaves current, which is its spectra, so no plot is named.

## Check

A scratch run of the new pump decks at tt (the model bench's header and cells, band 1, vctrl
0.8197 V, pump code 1, schematic) against the old bench's run at the same point:

| | Device probe | Output current |
|---|---|---|
| up on-time | 114.90 ps | 114.30 ps |
| down on-time | | 105.46 ps |
| on-time used | 114.90 ps | 109.88 ps |
| up DC current | 38.53 uA | 38.52 uA |

The pump and filter noise spectra of the two runs were identical, and the reference buffer's edge
rate too. The PFD input's edge rate moved in its sixth digit.
