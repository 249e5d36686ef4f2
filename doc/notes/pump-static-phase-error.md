# Charge pump static phase error

This note is about the pump before its redesign with matched windows: contracted-rail dump switches, a tuned delay stage and a tuned nu dummy. The pump as built now is described in the design note "Charge pump with matched windows and mirrors".

## Design as built

The pump steers each current between a fixed-gate output device and a dump switch, following "Design of a Charge-Pump PLL for LVDS SerDes", section II.A. The up current comes from six 10 uA pfet legs (M5, w=16 l=1) whose common drain is the steering node nu. From nu the current leaves either through the series switch M6s and the cascode M6 (gate at vpc) to the output, or through the dump switch M2 to the dump node, which a rail-to-rail follower holds at vctrl. The down side mirrors this with M8, nd, M7s, M7 (gate at vnc) and M3. The leg count is 3 + icp0 + 2 icp1, so codes 0 to 3 give 30 to 60 uA, and code 3 is the default.

- The series switch leaves the idle cascode's source (nuc, ndc) without a path, so the idle output devices carry no current at any vctrl. Charge left on that node at the end of a pulse drains into the output.
- vpc and vnc come from replica stacks that include a copy of the series switch, and the vpc stack drops 0.21 V across a poly resistor, so M5 keeps 0.2 V at 1.3 V, 1.71 V and ss_hot.
- The dump switches turn off at the rails and turn on to a contracted rail made by a copy of the switch at its current density, which sets the steering node's idle level at its active one.
- gsu follows up_b through two stages, so M6s moves one stage after M2, as M7s does after M3. A half-size dummy on the opposite phase sits on each cascode source, and a dummy on the M2 gate (xm6e, 6 um) returns to nu the charge that M6s takes at turn-on. Its width sets where the nulls sit.

The failures on the way to this topology are in the note "Pump series switches: failures on the way".

## Results

Pump bench, icp code 3, nulls at 50 MHz in ps (a negative null means the feedback edge leads), schematic:

| Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | Steering term | Gain at the null over DC current |
|---|---|---|---|---|---|---|---|
| tt | +0.3 | +3.2 | +6.6 | +9.7 | +6.5 | 47.7 ps | 0.972 |
| ss_hot | -0.7 | +0.5 | +5.3 | +7.1 | -11.6 | 45.2 ps | 0.968 |
| ff_cold | -6.3 | -4.0 | -0.2 | +1.5 | +5.4 | 38.5 ps | 0.993 |

The nominal runs are `signoff sim signoff/pll.toml pump --corner tt,ss_hot,ff_cold --samples 0` on a scratch copy of the cells with the pump as built. Under mismatch, `signoff sim signoff/pll.toml pump -j 4` (8 samples at each of the three corners, schematic) gave:

| Corner | static_phase_error, worst of each sample | steering_charge | steering_term | pump_gain_at_null |
|---|---|---|---|---|
| tt | 5.1 to 34.5 ps | 1.86 to 4.30 fC | 30.3 to 67.6 ps | 0.894 or more |
| ss_hot | 14.7 to 37.1 ps | 0.93 to 3.27 fC | 19.8 to 68.6 ps | 0.852 or more |
| ff_cold | 8.3 to 25.5 ps | 1.99 to 4.27 fC | 26.0 to 55.0 ps | 0.937 or more |

static_phase_error is met at every sample, with 2.9 ps to spare at ss_hot sample 1. These runs had the earlier loop filter (R 1.95 kOhm, C1 246 pF). The CI run with the filter as built gave 5.0 to 34.5 ps at tt, 14.7 to 38.1 ps at ss_hot and 9.0 to 25.4 ps at ff_cold, and read the gain at the null 0.803 at ff_cold sample 7 and 1.3 V, where the same sample reads 1.00 to 1.05 at the other control voltages. The bench's figures are good to about 1 to 3 ps, since they move by that much when the time steps change (note "Pump bench run time and settling"), and a run at reltol=1e-5 read the nominal worst null 1.5 ps higher at tt and 2.8 ps higher at ss_hot. With a 20 ps maximum step in place of 50 ps, as the model bench runs the same circuit, the null at 0.9 V and tt read 5.8 ps against 9.7 ps (note "Pump figures of the model, from the pump bench's circuit"). The margin is therefore within the bench's own accuracy. The idle term is at most 0.042 ps. Mismatch moves a sample's nulls from the nominal ones by about the same amount at every control voltage, -26 to +29 ps. Most of that move is a timing skew between the PFD's two outputs, not the pump. At the null each sample's change in the up and down on-times at the pump's inputs matches its change in current and lost charge, and the rest of the null's move, -46 to +36 ps at tt, lies in front of the pump's inputs.

The gain at the null was first read from a pair of skews 40 ps apart, and it moved by up to 8 % between neighbouring control voltages of one sample. That is mostly the resolution of the charge difference of about 2 fC at the bench's time step. In the first CI run with the filter as built it read 0.803 at ff_cold sample 7 and 1.3 V, against 1.00 to 1.05 at the sample's other control voltages, and missed pump_gain_at_null. The same eight ff_cold samples were run again on scratch copies of the bench (`signoff sim signoff/pll.toml pump --corner ff_cold --samples 8`, schematic):

| Pair | Tolerance | Sample 7 at 1.3 V | Every sample and vctrl |
|---|---|---|---|
| 40 ps apart | reltol 1e-4 (CI) | 0.803 | 0.803 to 1.100 |
| 40 ps apart | reltol 1e-5 | not run | 0.995 to 1.070 over samples 1 to 4, the rest not run |
| 60 ps apart | reltol 1e-4 | 1.035 | 0.914 to 1.077 |

The pair now sits 60 ps apart, which halves the charge resolution's share of the reading for no CPU, since the finer tolerance doubles the pair's time. The CI run with the 60 ps pair read 0.964, 0.925 and 0.914 at the lowest points of tt, ss_hot and ff_cold, and static_phase_error 5.0 to 34.5 ps at tt, 14.4 to 38.2 ps at ss_hot and 9.4 to 24.9 ps at ff_cold.

## Steering term

The steering and idle terms are the budget's split of the null. The up and down pulses reach the pump about 50 ps apart in width at the null, because the PFD reads the divider's slower edge late and its own outputs are 22 ps apart at zero skew (PFD block bench). The pump's up window is longer than its input pulse by about the same amount, from the two stages on gsu and the nu dummy, so the two cancel in the null. The steering term counts the pump's half of that cancellation as charge, 0.05 ns times 60 uA, about 3 fC. Meeting the 12 ps of the budget needs the skew to be taken out where it arises, in the PFD's input stages, with the pump's windows made equal. That was not done here, so steering_term and steering_charge stay in the pending list.

| Attempt | Change | Steering term, nominal (tt, ss_hot, ff_cold) | Static error, nominal |
|---|---|---|---|
| 17 | Series switches, gsu from up through three stages, nu dummy 8 um | 20.4, 24.2 ps, no operating point at ff_cold | 9.2, 25.0 ps |
| 18 | gsu from up_b through two stages, nu dummy 6.5 um | 51.5, 49.9, 42.9 ps | 13.5, 11.5, 8.2 ps; 7.6 to 43.3 ps under mismatch |
| 19 | nu dummy 6 um (as built) | 47.7, 45.2, 38.5 ps | 9.7, 11.6, 6.3 ps; 5.1 to 37.1 ps under mismatch |

Attempt 17 is the pump of the first series-switch commit, run with the pump bench of the ports-only rewrite. The nu dummy also moves the nulls, by about -9 ps at tt for 1 um narrower (7.5, 7.0, 6.5, 6.0 and 5.5 um were run at tt and ss_hot, the last two also at ff_cold). At 5.5 um the worst nominal null at ss_hot is -17.6 ps at 1.3 V, which with the samples' spread would exceed 40 ps, so 6 um was kept.

## Earlier fixed-gate pump

The sections below are about the pump before the series switches, at icp code 1. Its nulls were 14 to 457 ps over 24 samples, because the idle up device conducted at the top of the range (see "Why it missed").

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

## Why it missed

- At vctrl 1.3 V and 1.71 V only 0.41 V is left above the output. DC sweeps at ss and 125 C show that a 10 uA pfet leg at l=1 needs w=16 to come within 3.5 % of saturation at 0.2 V (w=8 needs 0.25 V), and M6 at 40 uA needs another 0.15 to 0.2 V. There is then no room for an idle swing that turns M6 off. M2 clamps nu 40 mV above the dump node, and the idle M6, its gate still 0.69 V below nu, carries 0.55 to 0.85 uA into the output over the whole cycle (pump of attempt 4; attempt 11 is alike). That is the +245 to +310 ps at ss_hot and 1.3 V. Holding M6 off would need its source about 0.4 V (3.5 decades at 125 C) below its active level. A wider, shorter M2 halves the clamp drop and the leak (attempts 12 and 14), but adds charge on nu.
- Every step that the matching and headroom ask for adds charge on nu: the l=1 legs 2.9 fC, a wide M6 about 4 fC of channel charge, a wider M2 1 to 3 fC. The n-type devices on nd are smaller, so the imbalance grows. A pad evens it at one corner and control voltage only, because nu's swing halves where it is clamped. Without mismatch, steering_charge misses by 0.6 to 7.0 fC.
- With 11 to 15 fC on nu, the steering node takes 0.3 to 0.5 ns to slew at 30 uA, about as long as the reset pulse, so the pump gain at the null falls to 19 to 29 uA against 30 to 42 uA of DC current. A longer pulse lets both nodes swing fully and shows the whole imbalance instead (attempt 13).
- The dump follower cannot hold a steering node at vctrl near the top of the range. Its nfet input pair is in triode above about 1.1 V, because its pfet diode loads drop 1.1 V (attempt 10 left the replica source 165 mV above vctrl at tt).

Closing the row needs an idle state in which the output device sees no voltage at the top of the range, from an amplifier with gain up to 1.35 V at 1.71 V, and steering nodes whose charge is matched by construction rather than by a pad. None of these fits the present topology without a larger change.
