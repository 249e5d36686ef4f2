# Turned varactors overflow in operating points

## What failed

After the filter moved to vdd, three benches stopped in ngspice with "out of range for cosh" in
the varactors of C1: the model bench's hold run (a DC sweep), the noise bench's pump run (the
filter held through a 1 GOhm resistor), and, in the first CI run, the model bench's pump runs at
ss_hot with the filter-resistor fault applied. That last stop made the fault's rerun give no value
instead of a failed phase margin, so CI ended in FAIL.

## Cause

The varactors' gate sits on vdd and their well on the filter's inner node. An operating point that
leaves the inner node free lets Newton's first steps put volts across them, and the model's cosh
overflows.

## Fix

- The hold is measured by a transient from vdd, with the preset and the time constant of its tail.
- The noise bench holds the filter's DC level through a 1 MH inductor instead of a resistor.
- The model bench's pump runs preset the inner node with vctrl (commit 452d686). The second CI run
  was started on that commit; its verdict was not known when this note was written.
