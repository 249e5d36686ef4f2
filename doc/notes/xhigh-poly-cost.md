# Transient cost of the 2 kOhm/sq poly resistor

## What failed

A 60 ns slice of the duty bench at tt took 50 s of CPU. The detector, the comparator and the two correctors held seven res_xhigh_po resistors, and these alone accounted for about 16 s.

## Cause

The kit models res_xhigh_po with a body resistance written as an expression of its own voltage, so ngspice evaluates it as a nonlinear element at every iteration. In these runs its resistance also stayed the same from -40 to 125 C, apart from the corner factor, although the model file gives it a temperature coefficient.

## Fix

Every resistor in the duty path is now res_high_po (325 Ohm/sq), a plain resistor with the kit's temperature coefficient. The same slice then took 34 s. The longer bodies were accepted, and the dcc reference runs at 28 uA instead of 7 uA to keep its resistor at 43 um.
