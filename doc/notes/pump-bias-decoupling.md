# Pump cascode bias kicked by the steering node

## What failed

With the pulses overlapping, the net output current of the first pump settled at -5 to -6 uA, so the up current ran about 15 % below the down current during every pulse. That was about 75 ps of static error at typical, at every control voltage.

## Cause

vpc and vnc were driven only by their replica diodes, at about 10 kOhm each. The 0.4 V step of nu at each pulse start coupled through the 9 fF gate of M6 into vpc and raised it. nu then settled higher, and M5 lost drain voltage. The mirror gates vbp and ib saw the same kick through the drains of M5 and M8.

## Fix

We put 0.8 pF of MIM on vpc, vnc, vbp and ib. The overlap current dropped to a few hundred nA and the static error at typical fell by about 100 ps.
