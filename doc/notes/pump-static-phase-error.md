# Charge pump static phase error

## Design as built

The pump steers each current between a fixed-gate output device and a dump switch, following "Design of a Charge-Pump PLL for LVDS SerDes", section II.A. The up current comes from six 10 uA pfet units (M5) whose common drain is the steering node nu. From nu the current leaves either through M6 to the output, with its gate held at vpc, or through the switch M2 to the dump node. The down side mirrors this with M8, nd, M7 (gate vnc) and M3. The unit count is 3 + icp0 + 2 icp1, so codes 0 to 3 give 30 to 60 uA at a 10 uA reference.

- vpc and vnc come from replica stacks, so M5 and M8 sit about 0.15 V from saturation whatever the corner, and M6 with M5 (M7 with M8) form the wide-swing cascode mirror.
- Each switch gate is driven by a level shifter whose dump-side rail (vgl, vgh) is made by a full-size copy of the switch on a poly resistor. The steering node then sits one designed swing away from its active level in the idle state. The other rail is a source-follower clamp, so the gate swing is about 0.9 V rather than rail to rail.
- The dump node is held at the output by a rail-to-rail follower: an nfet-input and a pfet-input pair, each with mirrors of gain 8 into the dump node, and 1 pF of MIM on the node.
- The bias sets the unit current with 2/9 of vdd across a res_high_po resistor of the filter's width, so Icp times R is a ratio of resistors times vdd. It sources 9.8 uA into the pump's ib pin at typical.

## Results

Pump bench, icp code 1, null of the net charge over a reference cycle at each control voltage, with
the bench wired as in pll_core (see the note on the pump bench's wiring). Nominal runs are
`signoff sim signoff/pll.toml pump --corner C --samples 0`, schematic. A negative null means the
feedback edge leads.

| Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | Gain at the null (uA) |
|---|---|---|---|---|---|---|
| tt | -28.9 | -4.4 | -14.5 | -19.2 | +53.5 | 37 to 40 |
| ss_hot | -50.4 | -9.3 | -23.8 | +8.4 | +245.1 | 30 to 32 |
| ff_cold | -38.8 | -21.6 | -29.2 | -36.1 | -15.7 | 47 to 49 |

The row of the specification (40 ps at every corner, under mismatch) is missed at tt and ss_hot
without mismatch, at both ends of the control range. Near the lock voltage at tt (0.82 V) the null
is about -10 ps. Under mismatch, the CI run of `signoff run signoff/pll.toml` (8 samples a corner,
schematic) gave a worst null of 44.8 to 157.2 ps at tt, 103.3 to 353.7 ps at ss_hot and 24.3 to
113.5 ps at ff_cold, 22 of the 24 samples over 40 ps.

## Attempts

| Attempt | Change | Worst null, nominal |
|---|---|---|
| 1 | First cut with ratioed level shifters and a 940 ps reset pulse | 146 ps at tt |
| 2 | Bias lines decoupled, level shifter rails from switch replicas, shifter edges balanced, reset cut to 330 ps | 150 ps at tt, 212 at ss_hot, 61 at ff_cold |
| 3 | Rail sink fixed, rails run at four units, 0.25 um switches, the down swing used to centre the curve, stronger follower | 42 ps at tt, 190 at ss_hot, 47 at ff_cold |
| 4 | Bench wired as in pll_core with the divider's own output stage (which alone read 56 ps at tt), up level shifter pull-up doubled, divider output inverter doubled | 53 ps at tt, 245 at ss_hot, 39 at ff_cold |

Attempts 1 and 2 were run without the simulator's hsa mode. Their figures are indicative only, because that mode changes the fingered devices. Attempts 1 to 3 were read from the bench before it was wired as in the loop, so their signs are reversed and their size differs by 15 to 35 ps.

## Why it misses

- At 1.3 V and 1.71 V the up output device has about 0.25 V between its active source voltage and the output. Its gate is fixed, so in the idle state it is only 0.25 V below its on condition. Either the steering node stays above vctrl and M6 leaks several hundred nA, or M2 clamps nu to the dump node and the swing, and with it the charge that nu takes from the pulse, shrinks by 0.2 V. Both happen at ss_hot, which gives the worst point there (+245 ps with the bench wired as in the loop). The dump node at vctrl does not remove this, because a few mV of residual drain voltage across M6 still carries a current of this size.
- Mismatch spreads every null by 35 to 110 ps (one sigma). The 3 x 0.35 um pfet units and the 4 x 1 um nfet units were kept small to keep the steering nodes near 20 fF. The leak and the steering charge depend on thresholds exponentially or through the swing.
- The pulse charge depends on the steering-node swing, and the gate charge of the switches couples into it, so the curve moves with corner by up to 50 ps.

Closing the row needs more room above the output at 1.3 V than a 1.71 V supply leaves for a fixed-gate device, larger mirror units with smaller steering-node capacitance, or a trim. None of these was tried.
