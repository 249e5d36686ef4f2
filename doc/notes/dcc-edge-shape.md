# Trim settled 0.5 % high on unequal output edges

## What failed

The first duty bench at tt ended at code 27 with the main clock at 50.48 % read at mid-supply crossings, although every decision after the first said the duty was low. The trim step there is about 0.37 %, so the search should have ended within one step of 50 %.

## Cause

The averager returns the area under clk_out, and the area only equals the crossing duty when the rising and falling edges have the same shape. The first driver (3 um nfet, 6 um pfet) gave a 133 ps rising edge and a 95 ps falling edge into clkbuf_16, 50 fF and the detector, which put the area 0.6 % below the crossing duty (49.89 % against 50.48 %). The trim then balanced the area, not the crossings.

## Fix

The driver is now 5 um and 20 um with a 1.5/5 um stage before it. Both edges take about 60 ps, and in a 2 ps scratch run at tt the area differs from the crossing duty by 0.02 %. The stronger pfet of the stage before the driver also keeps code 32 near 50 % (49.8 % from a 50.7 % input).
