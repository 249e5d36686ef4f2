# Varactor model overflow at the operating point

## What failed

After C1's varactors were turned (gate on vdd, well on the filter node), the loop_filter bench failed at some corners with "out of range for cosh" from the kit's varactor model. The errors came from the operating points of small-signal runs, in which the held filter's vctrl and zero nodes float with hold low.

## Cause

With hold low, the filter nodes are tied to the rest of the circuit only by switch leakage. A Newton step, and even gmin stepping, can throw them tens of volts away, and the varactor's charge expression takes the cosh of its voltage over a small slope. The error is printed during the iteration, so the run is void although it converges afterwards. Transient runs that preset vctrl and the zero node by .ic are not affected.

## Fix

The bench reads the filter's capacitance from a slow transient ramp on the second filter (1 V in 100 us, so the current is the capacitance times 10 kV/s), not from an ac run. Every bench that holds this filter with hold low must preset vctrl and the zero node by .ic.
