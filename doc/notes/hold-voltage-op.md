# Operating point of the held loop filter

## What failed

The loop bench reads the hold voltage at the corner from a DC operating point of `loop_filter`
with hold asserted. The first run printed a plausible 0.786 V at tt, but its log held
`Error: -449360 out of range for cosh` from a varactor of C1, so the run was refused.

## Cause

Without a starting point, ngspice went to dynamic gmin stepping, and on the way the cap_var_lvt
model was evaluated with its nodes far apart, where its cosh overflows. The final point was good.

## Fix

The deck sets `.nodeset` for vctrl and the node between R and C1 at half the supply. The operating
point then converges directly with no error printed, and reads 0.78584 V at tt (0.3 mV from the
first run, within the solver's tolerance).
