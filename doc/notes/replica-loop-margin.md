# Replica-bias loop had no phase margin

## What failed

The first replica_bias (NMOS-input amplifier, 36 fF on its output, a pfet_01v8 source into a diode that sets vbn) had a loop gain of 39 dB and crossed unity at 385 MHz with about 10 degrees of margin at vctrl 0.8 V. The response from vctrl to the replica output peaked by 27 dB near 400 MHz. At vctrl 0.5 V the source saturated and vbn stopped at 1.19 V.

## Cause

The second pole sits at vbn, where the diode's transconductance drives the gates of five tails (about 200 fF). That pole falls with the tail current, so it is lowest at vctrl 1.3 V where the ring is starved. The amplifier's own pole was not dominant enough to clear it.

## Fix

- The compensation capacitor on the amplifier output was raised to 370 fF (MIM 13.5 x 13.5 um) and the amplifier current halved to 10 uA.
- A 5 kOhm poly resistor from vbn to vss keeps the vbn pole up when the diode current is small. It costs 140 to 240 uA.
- The vbn source became a wide pfet_01v8_lvt, so vbn reaches 1.2 V at vctrl 0.5 V with the extra resistor load.

Loop gain was measured with an L/C break at the amplifier input and four delay cells on vbn.

| Corner | vctrl 0.7 V | vctrl 0.8 V | vctrl 0.9 V | vctrl 1.3 V |
|---|---|---|---|---|
| tt | 66 MHz, 79 deg | 86 MHz, 74 deg | 101 MHz, 71 deg | 135 MHz, 54 deg |
| ss_hot | 41 MHz, 81 deg | 57 MHz, 77 deg | 69 MHz, 73 deg | 91 MHz, 58 deg |
| ff_cold | 86 MHz, 78 deg | 106 MHz, 75 deg | 122 MHz, 71 deg | 187 MHz, 51 deg |

At vctrl 0.5 V the tails are in triode, the loop gain falls to 22 to 37 dB and the crossover to 2 to 10 MHz. The loop is stable there but slow. The 50 MHz target is met at vhold at every corner. It is missed at vctrl 0.5 V at every corner and below about 0.75 V at ss_hot.
