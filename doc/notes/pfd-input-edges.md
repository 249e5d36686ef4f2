# PFD read the divider's slow edge late

## What failed

The loop at tt locked with fb_clk 59 ps ahead of the reference, although the pump bench puts the
null near 25 ps at the same vctrl.

## Cause

In the pump bench both PFD inputs come from kit buf_4 cells. In the loop fb_clk comes from the
divider's output inverter, with a 20 to 80 % edge of 75 ps against 34 ps for the buffered
reference. The PFD's evaluating nfet starts to discharge its node as soon as its gate passes
threshold, so a slow edge is read later than its 50 % point, by about 35 ps here.

## Fix

Each PFD input now passes through an equal pair of inverters before the dynamic stage. The edge
rate of a source then acts only through the first inverter's delay. The pump bench's nulls moved by
less than 1 ps.
