# Charge pump static phase error

## Design as built

The pump steers each current between a fixed-gate output device and a dump switch, following "Design of a Charge-Pump PLL for LVDS SerDes", section II.A. The up current comes from six 10 uA pfet legs (M5, each two fingers of w=4 l=1) whose common drain is the steering node nu. From nu the current leaves either through M6 to the output, with its gate held at vpc, or through the switch M2 to the dump node. The down side mirrors this with M8 (w=4 l=1 legs), nd, M7 (gate vnc) and M3. The leg count is 3 + icp0 + 2 icp1, so codes 0 to 3 give 30 to 60 uA at a 10 uA reference.

- vpc and vnc come from replica stacks, so M5 and M8 sit at a set drain drop whatever the corner, and M6 with M5 (M7 with M8) form the wide-swing cascode mirror. Every pfet copy of the reference (xpref, xpvnc, xpvglb, the follower tail) is a whole M5 leg.
- Each switch gate is driven by a level shifter whose dump-side rail (vgl, vgh) is made by a full-size copy of the switch on a poly resistor. The steering node then sits one designed swing away from its active level in the idle state. The other rail is a source-follower clamp, so the gate swing is about 0.9 V rather than rail to rail.
- The dump node is held at the output by a rail-to-rail follower: an nfet-input and a pfet-input pair, each with mirrors of gain 8 into the dump node, and 1 pF of MIM on the node. The dump and vgl capacitors return to vdd, like the filter.
- nu, nd, gu, gd and dump carry wire loads from a floorplan sketch of the matched arrays (nu 5 fF, nd 3 fF). nd carries a 2.6 um by 2.6 um MIM pad, which evens the charge that the two steering nodes take per pulse near the lock voltage at typical.
- The bias sets the unit current with 2/9 of vdd across a res_high_po resistor of the filter's width, so Icp times R is a ratio of resistors times vdd. It sources 9.8 uA into the pump's ib pin at typical.

## Results

Pump bench, icp code 1, null of the net charge over a reference cycle at each control voltage, with the bench wired as in pll_core (see the note on the pump bench's wiring). A negative null means the feedback edge leads. Nominal runs are `signoff sim signoff/pll.toml pump --corner C --samples 0`, schematic. The charges are those that nu and nd take per pulse at the null, printed by the bench.

| Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | Gain at the null (uA) | nu and nd charge, worst difference |
|---|---|---|---|---|---|---|---|
| tt | -0.3 | +20.9 | +5.5 | -6.3 | +63.0 | 28 to 33 | 8.6 to 11.4 fC against 11.4 to 12.8 fC, 3.8 fC |
| ss_hot | -4.1 | +34.8 | +12.6 | +30.6 | +309.2 | 19 to 25 | 6.6 to 12.7 fC against 11.9 to 14.2 fC, 7.5 fC |
| ff_cold | -31.8 | -16.8 | -28.3 | -37.2 | -30.5 | 38 to 44 | 9.9 to 10.9 fC against 10.4 to 11.6 fC, 1.1 fC |

Under mismatch, `signoff sim signoff/pll.toml pump --corner tt,ss_hot,ff_cold` (8 samples a corner, schematic) gave:

| Corner | static_phase_error, worst of each sample | steering_charge | Samples within 40 ps |
|---|---|---|---|
| tt | 28.1 to 135.1 ps | 2.5 to 5.2 fC | 2 of 8 |
| ss_hot | 246.7 to 455.9 ps | 6.0 to 9.0 fC | 0 of 8 |
| ff_cold | 14.4 to 73.2 ps | 0.7 to 2.4 fC | 4 of 8 |

Mismatch moves a sample's nulls from the nominal ones by -43 to +72 ps at tt, -63 to +147 ps at ss_hot and -36 to +44 ps at ff_cold, mostly by the same amount at every control voltage. The largest moves are at 1.3 V at ss_hot, where the leak depends on thresholds.

The pad was sized for the lock voltage rather than for the worst null. With the 2 um pad of attempt 11 the worst nominal null at tt is 44 ps instead of 63 ps, but the nulls near the lock voltage sit 25 to 55 ps early at every corner. With the pad as built the loop bench (`signoff sim signoff/pll.toml loop`, 80 reference cycles, schematic) meets lock_typical and lock_corners at all three corners:

| Corner | Lock voltage | Peak error over the last ten cycles | Final error, drift | CPU |
|---|---|---|---|---|
| tt | 0.823 V, band 1 | 8.1 ps | -5.8 ps, +2.4 ps | 6.4 min |
| ss_hot | 0.925 V, band 0 | 31.4 ps | -29.3 ps, +2.0 ps | 6.7 min |
| ff_cold | 0.865 V, band 2 | 44.3 ps | -42.7 ps, +1.4 ps | 7.8 min |

Neither static_phase_error (40 ps) nor steering_charge (0.5 fC) is met at any corner. The pump bench takes 62 s of CPU a sample on average (1487 s of user time for the 24 sampled runs), and 48 to 66 s for a nominal run.

## Bench check against the loop

The pump bench now drives the feedback input through the divider's /4 and /8 stages with their own loads, and wires the PFD's reference-side output to the pump's sink as pll_core does. With the pump of attempt 4, the bench's null at the loop's control voltage (0.823 V at tt, band 1) is -10.2 ps. The loop bench at tt, run for 250 reference cycles in place of 80 from the same starting point, ends at -14.0 ps with a drift of -0.19 ps over its last ten cycles, so the bench reads the settled loop within 4 ps. With the pump as built the bench reads +11.2 ps at 0.823 V, and the same 250-cycle loop run ends at +10.0 ps with a drift of +0.22 ps, within 1.2 ps. All four runs are schematic. The loop runs took 21.4 and 16.1 CPU minutes.

| Pump | Bench null at 0.823 V, tt | Loop after 250 cycles, drift over the last ten | Difference |
|---|---|---|---|
| attempt 4 | -10.2 ps | -14.0 ps, -0.19 ps | 3.8 ps |
| as built (attempt 16) | +11.2 ps | +10.0 ps, +0.22 ps | 1.2 ps |

## Attempts

Figures are nominal nulls in ps at 0.5, 0.7, 0.9, 1.1 and 1.3 V. Attempts 1 to 4 are the earlier design's. From attempt 5 on, the pump bench is the one of this note, run with the same header and simulator settings as `signoff sim` (scratch copies of the deck where only the pump or PFD subcircuit differs), schematic.

| Attempt | Change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | First cut with ratioed level shifters and a 940 ps reset pulse | worst 146 | | |
| 2 | Bias lines decoupled, level shifter rails from switch replicas, shifter edges balanced, reset cut to 330 ps | worst 150 | worst 212 | worst 61 |
| 3 | Rail sink fixed, rails run at four units, 0.25 um switches, the down swing used to centre the curve, stronger follower | worst 42 | worst 190 | worst 47 |
| 4 | Bench wired as in pll_core with the divider's own output stage, up level shifter pull-up doubled, divider output inverter doubled | worst 53 | worst 245 | worst 39 |
| 5 | Bench only: the /8 stage clocked by the divider's /4 stage, charge per pulse of nu and nd printed | -29, -4, -15, -20, +54 (4.6 fC) | -51, -9, -23, +7, +245 (7.3 fC) | -38, -22, -30, -37, -16 (2.3 fC) |
| 6 | M5 legs w=8 l=1, M6 w=32 l=0.25, M7 w=16 l=0.25, drain drops raised to 0.21 and 0.24 V, floorplan wire loads, capacitors on vdd | -246, -207, -205, -202, -73 (5.6 fC) | | |
| 7 | As 6 with M5 legs w=6, M6 and M7 at l=0.15 | -97, -160, -233, -298, -269 (5.1 fC) | | |
| 8 | Devices of attempt 4, floorplan wire loads, capacitors on vdd | -47, -23, -34, -38, +46 (4.0 fC) | -74, -32, -46, -8, +245 (7.1 fC) | -56, -38, -46, -53, -27 (2.5 fC) |
| 9 | As 8 with M5 legs and their copies at w=8 l=1 | -92, -80, -95, -109, -33 (4.3 fC) | -122, -95, -116, -100, +175 (5.5 fC) | -99, -90, -104, -115, -106 (4.3 fC) |
| 10 | As 9 with the dump split in two, each follower holding a quarter-size switch copy's source at vctrl | -96, -75, -103, -130, +200 (5.1 fC) | | |
| 11 | As 9 with nd padded by 2 um by 2 um of MIM | -34, -15, -32, -44, +27 (2.3 fC) | -46, -10, -32, -14, +262 (5.7 fC) | -57, -44, -56, -68, -59 (1.9 fC) |
| 12 | As 11 with M2, M3 and their rail copies twice as wide at l=0.15 | -159, -135, -111, -84, -15 (4.1 fC) | -198, -210, -180, -135, +62 (5.8 fC) | |
| 13 | As 12 with the PFD's reset delay inverters at l=0.5 | | -321, -309, -279, -232, -25 (5.1 fC) | |
| 14 | As 11 with M2 and its rail copy at l=0.15 | | -130, -89, -88, -63, +158 (4.2 fC) | |
| 15 | As 11 with 2:1 follower input pairs, to hold dump a little below vctrl at the top and above it at the bottom | -22, -14, -32, -44, +44 (2.7 fC) | -28, -9, -31, -12, +299 (6.0 fC) | |
| 16 | As 11 with the pad at 2.6 um by 2.6 um, centring the nulls near the lock voltage (the pump as built) | 0, +21, +5, -6, +63 (3.8 fC) | -4, +35, +13, +31, +309 (7.5 fC) | -32, -17, -28, -37, -30 (1.1 fC) |

Under mismatch, attempt 8 at tt (4 samples) gave a worst null of 50 to 110 ps, and attempt 9 of 75 to 132 ps, with the same seeds. Attempt 11 with 8 samples a corner (`signoff sim signoff/pll.toml pump --corner tt,ss_hot,ff_cold`) gave 40.4 to 96.1 ps at tt, 201.9 to 398.7 ps at ss_hot and 34.9 to 102.7 ps at ff_cold, and a steering-charge difference of 1.3 to 3.5, 4.3 to 7.0 and 1.3 to 2.9 fC. Mismatch moves a sample's nulls from the nominal ones by -44 to +69 ps at tt, -61 to +136 ps at ss_hot (most of it at 1.3 V, where the leak depends on thresholds) and -34 to +43 ps at ff_cold. Attempts 1 and 2 were run without the simulator's hsa mode, and attempts 1 to 3 were read from the bench before it was wired as in the loop, so their figures are indicative only.

## Why it misses

- At vctrl 1.3 V and 1.71 V only 0.41 V is left above the output. DC sweeps at ss and 125 C show that a 10 uA pfet leg at l=1 needs w=16 to come within 3.5 % of saturation at 0.2 V (w=8 needs 0.25 V), and M6 at 40 uA needs another 0.15 to 0.2 V. There is then no room for an idle swing that turns M6 off. M2 clamps nu 40 mV above the dump node, and the idle M6, its gate still 0.69 V below nu, carries 0.55 to 0.85 uA into the output over the whole cycle (pump of attempt 4; attempt 11 is alike). That is the +245 to +310 ps at ss_hot and 1.3 V. Holding M6 off would need its source about 0.4 V (3.5 decades at 125 C) below its active level. A wider, shorter M2 halves the clamp drop and the leak (attempts 12 and 14), but adds charge on nu.
- Every step that the matching and headroom ask for adds charge on nu: the l=1 legs 2.9 fC, a wide M6 about 4 fC of channel charge, a wider M2 1 to 3 fC. The n-type devices on nd are smaller, so the imbalance grows. A pad evens it at one corner and control voltage only, because nu's swing halves where it is clamped. Without mismatch, steering_charge misses by 0.6 to 7.0 fC.
- With 11 to 15 fC on nu, the steering node takes 0.3 to 0.5 ns to slew at 30 uA, about as long as the reset pulse, so the pump gain at the null falls to 19 to 29 uA against 30 to 42 uA of DC current. A longer pulse lets both nodes swing fully and shows the whole imbalance instead (attempt 13).
- The dump follower cannot hold a steering node at vctrl near the top of the range. Its nfet input pair is in triode above about 1.1 V, because its pfet diode loads drop 1.1 V (attempt 10 left the replica source 165 mV above vctrl at tt).

Closing the row needs an idle state in which the output device sees no voltage at the top of the range, from an amplifier with gain up to 1.35 V at 1.71 V, and steering nodes whose charge is matched by construction rather than by a pad. None of these fits the present topology without a larger change.
