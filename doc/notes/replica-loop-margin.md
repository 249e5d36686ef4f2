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

## Scaled ring

The ring's tails went to w=48 l=1 and the replica to two copies of the scaled half buffer (design
note "Ring jitter from the flicker of the tail sources"), which puts about 1.7 pF on vbn against
0.2 pF before. With the 370 fF capacitor and the other sizes as built, the loop kept only 12 to
36 degrees from vctrl 0.7 to 1.3 V at tt. We
measured the loop gain as before, at tt, over sizes of xmnd (w=12 and 24 at l=1), xmpa (w=10 and
20), xrv (5 and 2.5 kOhm) and the capacitor (0.37 to 3.2 pF). The first runs of that sweep were
made without the hsa mode of the design note "Fingered devices mis-modelled in scratch decks" and
were repeated with it. As built, xmnd is w=24 l=1, half a tail, xmpa w=20 and the capacitor 3.2 pF
(MIM 40 x 40 um), with xrv unchanged.

| Corner | vctrl 0.5 V | vctrl 0.7 V | vctrl 0.9 V | vctrl 1.1 V | vctrl 1.3 V |
|---|---|---|---|---|---|
| tt | 3 MHz, 90 deg | 26 MHz, 79 deg | 35 MHz, 72 deg | 41 MHz, 63 deg | 36 MHz, 55 deg |
| ss_hot | 2 MHz, 93 deg | 15 MHz, 81 deg | 21 MHz, 76 deg | 25 MHz, 68 deg | 24 MHz, 59 deg |
| ff_cold | 3 MHz, 90 deg | 40 MHz, 77 deg | 52 MHz, 71 deg | 60 MHz, 63 deg | 55 MHz, 54 deg |

The crossover is about a third of what it was, still 10 to 40 times the PLL's bandwidth, and the
model bench at tt reads 67.8 degrees of phase margin for the PLL.

At slow devices, -40 C and 1.71 V the loop has 35 and 32 degrees at 1.1 and 1.3 V. There the loads
see only 0.41 V at 1.3 V and conduct in weak inversion, and the amplifier's input pair leaves its
range, so the replica's output sits 150 mV under vctrl (120 mV with the cells before the scaling).
An lvt mirror in the amplifier brought the replica within 3 mV of vctrl at 1.3 V at that crossing
(31 mV under it with fast devices at 125 C and 1.71 V), but raised the offset at 0.5 V to 24 to
53 mV, and in the ring start bench's band 7 case at 1.3 V the loop then oscillated, alone, with
1 kOhm in series with the capacitor, and with 5 pF and 1 kOhm. The cells keep the plain mirror.
That crossing is in the design note "Runs at the crossings".
