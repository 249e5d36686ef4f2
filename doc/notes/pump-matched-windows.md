# Charge pump with matched windows and mirrors

The drawn pump of the note "Charge pump layout" met its static phase error only on the schematic. Its up window ran about 50 ps longer than its input pulse, by a tripled delay stage and a 6 um dummy on nu, to cancel a skew that the pump's own unequal loads and the divider's slower edge put on the PFD's outputs. This note records what was measured first, the pump and PFD as rebuilt, the attempts on the new construction and what stays open. Every figure names its run. "Extracted" means the merged extraction of the drawn pump (`make pex`); "schematic" means cells/charge_pump.spice, which carries no wire capacitance.

## Measured before redrawing

**The stack, emulated.** A scratch copy of the merged extraction of the pump as it was drawn, with the 18 wire capacitors that touch nuc or ndc deleted (13.8 fF in all), was run through the pump bench at ss_hot without mismatch (`signoff sim signoff/pll.toml pump --corner ss_hot --samples 0 -D pex=...`). Drawing each series switch and its cascode as one stack could remove at most that wire.

| Run, ss_hot, nominal | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|
| as drawn (pending list) | -2.2 to 6.1 | | | | -40.9 |
| nuc and ndc wire deleted | -13.5 | -11.2 | -6.7 | -4.0 | -43.4 |

The step from 1.1 to 1.3 V stays at 39.4 ps against about 42 ps as drawn, so the stack was not drawn.

**Steering levels.** The pump bench now prints, at each control voltage, the level of nu and of nd 0.3 ns before its side's pulse less the level three quarters of the way through it (nu_step_mv_v050 and so on), and `python3 -m bench.pump regress FOLDER` fits each sample's nulls on them, null = a + b nu + c nd, over the samples of a corner. On the pump as built (section "Under mismatch", 8 samples a corner, extracted):

| Corner | b (ps/mV of nu) | c (ps/mV of nd) | variance explained | largest residual |
|---|---|---|---|---|
| tt | 0.87 | -0.42 | 11 % | 22.4 ps |
| ss_hot | 1.53 | 0.48 | 53 % | 31.9 ps |
| ff_cold | 0.45 | -0.84 | 8 % | 14.2 ps |

At ss_hot the fit mostly follows the 1.3 V points, where nu's step falls from about 58 to 32 mV. Between samples the steering levels are not what moves the null. It follows the difference of the series switches' windows at zero skew (gsu against gsd, row switch_window_match), with correlations of 0.75, 0.84 and 0.69 at tt, ss_hot and ff_cold, against 0.26, 0.09 and 0.40 for the difference of the DC currents. So timing mismatch in front of the switches dominates the spread. The device whose mismatch sets it was not found: no sensitivity run was made.

## As built

**PFD.** Each of the four outputs has the same inverter (p 4, n 2 um) and carries the same pump load. The complement comes from b through an inverter of its own, so no output loads another. The evaluating and precharge devices are twice their first sizes and the reset-discharge and restoring devices about two and a half times, and the input squaring inverters that drive them are doubled too. The reset delay is unchanged (l = 0.25 um). A run with l = 0.5 um (next section) moved every null about 15 ps negative.

**Reference squaring.** `cells/div_replica.spice` copies the divider's last output stage: the state node falling through its series pull-down as the clock rises, the output inverter, the keepers, and the qb inverter and retimer input that load fb_clk. pll_core passes the reference through it to the PFD (net ref_pfd). bench/pump.sp, bench/blocks/pfd.sp (a replica on each input) and the noise bench's pump deck instantiate the same cell. The pump bench reads its skew between ref_pfd and fb, and the loop bench reads its phase error between ref_pfd and fb_clk, the PFD's two inputs. The reference port leads ref_pfd by the replica's delay.

**Mirrors.** npref and pref, the two copies on the way from ib to the up side, are each six units of the output units' size (w=8 l=1 down, w=16 l=1 up). npref's branch is a copy of the down output path (M7 and M7s copies as its cascode and switch), and pref's of the up output path. nref stays one unit, because it is common to both sides. The npref branch carries 60 uA at every code. In the up source row the six M5 legs and the six pref units alternate leg, unit, leg, unit and then mirror, and the down row does the same with M8 and npref. Larger units matched better but moved the nulls (section "Mirror area").

**Dump paths.** The dump switches M2 and M3 are gone. Each steering node now feeds two equal paths: a series switch and a fixed-gate cascode to out, and a copy of both to dump (M2 and M2c, M3 and M3c), which the follower holds at out. So in idle nu and nd sit at the level that the output path gives them, at every control voltage and corner, and the contracted gate rails vgl and vgh, with their replicas, resistors and capacitors (ten devices), are gone.

**Switch drive.** gsu follows up_b through two stages, and gu is its complement one stage later. So M6s closes before M2 opens, and opens again before M2 closes. The dump path's floating source node then reconnects to nu only while the output path is off. The down side copies the same three stages from dn. The compensation is gone: the tripled delay stage is back at its first size, doubled with its second stage for sharper gate edges, and the 6 um nu dummy is removed. up and dn_b carry dummy gates equal to the first stage on up_b and dn, so the PFD's four outputs see equal loads. In hold, gsu is held high and gsd low, and the dump paths take the current.

**Layout.** The switch rows put the up drive left of the switches and the down drive right of them in mirror order. Each timing net's lighter partner carries a met2 stub. After the last extraction nu and nd, nuc and ndc, nucd and ndcd, gu and gd, gsu and gsd, upd and dnd, lsuq and lsdq, and up_b and dn agree within 0.1 fF, and up and dn_b within 0.1 fF (`make pex`, summed from the merged extraction). DRC and LVS are clean (`signoff run signoff/charge_pump.toml --only drc,lvs`). The pump has 86 transistors and 29,286 um². One drawn layout on the way gave a dummy a source perimeter over 1 mm, which Magic wrote as 1.21168k; `layout/merge_fingers.py` now reads SPICE scale suffixes. The two layout faults' patches were written again against the new placement tables; each still changes one up leg's drain net and one down unit's width.

## Attempts on the new construction

Nominal nulls of the pump bench in ps at 0.5, 0.7, 0.9, 1.1 and 1.3 V (`signoff sim signoff/pll.toml pump --samples 0` at each corner).

| # | Pump | Netlist | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | dump switches on contracted rails, as before, with the PFD, replica, mirrors and gsd chain of this note | extracted | 4.6 to 15.7, 12.0 | -28.3 to -18.5, -57.3 | 6.1 to 19.9 |
| 2 | dump paths as copies, gu and gd one stage before the series switches | schematic | +93 at 0.5 and 0.7 V | +94, no null at 0.9 V | not run |
| 3 | dump paths, gu and gd one stage after the series switches, half-size dummies on the cascode sources | extracted | 27.8 to 30.1, 18.3 | 37.9 to 48.6, -14.8 | 16.2 to 17.7 |
| 4 | as 3, full-size dummies | extracted | 46.0 to 51.1, 35.0 | 59.1 to 69.6, 0.5 | 27.3 to 33.0 |
| 5 | as 3, no dummies (as built) | extracted | 1.4 to 3.8, -7.2 | 9.8 to 15.7, -29.0 | -7.8 to -6.6 |
| 6 | as 5, M6, M2c and their replicas twice as wide | extracted | 15.7 to 18.6, 8.4 | 33.6 to 38.9, -13.6 | 1.0 to 2.9 |
| 7 | as 5, PFD reset delay at l = 0.5 um | extracted | -14.1 to -12.6, -18.9 | -11.4 to -4.1, -34.0 | -19.7 to -18.8 |

The first figure range is 0.5 to 1.1 V and the second figure is 1.3 V. Attempt 2 lost about 5.5 fC a down pulse: the dump path's source node floated to its cutoff during the pulse and took that charge from nd as M3 closed while M7s was still on. Attempt 3's timing moved those events to when the output path is off.

Two probes of attempt 5 at ss_hot, with the nets of the pump written through the null run (scratch decks, not kept), show the mechanism of the offsets. At the start of a pulse the output cascode's source node nuc is at its idle level: 1.13 V at 1.1 V, where it floats down to M6's cutoff, but 1.30 V at 1.3 V, where M6 conducts backwards and ties it to out. Joining it to nu pulls nu down by 60 to 75 mV. nu recovers with a time constant of several hundred ps and is still 27 mV short at the end of the pulse at 1.1 V, against 16 mV at 1.3 V. The charge that nu is short goes to out, so the up side delivers more at 0.5 to 1.1 V than at 1.3 V. The probes also showed the follower holding dump 24 mV (1.1 V) and 35 mV (1.3 V) below out. A scratch schematic with the wire loads lumped and dump tied to out by an ideal source read -28.8 ps at 1.3 V against -32.8 ps with the follower, so the follower's offset is not the cause.

## Under mismatch

`signoff sim signoff/pll.toml pump --corner tt,ss_hot,ff_cold --samples 8` on the pump as built (extracted):

| Corner | static_phase_error | worst of 0.5 to 1.1 V | gain at the null over DC | window difference | steering_term | steering_charge |
|---|---|---|---|---|---|---|
| tt | 7.0 to 33.8 ps | 1.5 to 23.8 ps | 0.863 to 0.892 | 7.6 to 29.0 ps | 22.3 to 37.0 ps | 1.08 to 1.93 fC |
| ss_hot | 22.8 to 69.1 ps | 4.1 to 24.7 ps | 0.851 to 0.893 | 3.3 to 34.8 ps | 44.0 to 62.1 ps | 1.74 to 2.52 fC |
| ff_cold | 3.1 to 25.4 ps | 3.1 to 25.4 ps | 0.809 to 0.899 | 9.3 to 22.8 ps | 5.2 to 17.9 ps | 0.31 to 1.15 fC |

Against the pump before this note (7.0 to 83.1 ps, 10 of 24 over 40 ps), 3 of 24 are over 40 ps (44.7 to 69.1 ps), all at ss_hot and all at 1.3 V. Between 0.5 and 1.1 V every sample at every corner is within 25.4 ps.

The up and down DC currents on the pump alone (`signoff sim signoff/charge_pump.toml pump_alone --samples 8` at the three corners, extracted) differ by 0.39 to 3.58 % over the 24 samples, against 0.49 to 5.53 % before: one sample (ff_cold 5) is over the 3 % of pump_current_match. The pump's block bench, run at the three corners outside CI (`signoff sim signoff/pll.toml charge_pump --corner tt,ss_hot,ff_cold --samples 8`, extracted), reads 0.09 to 3.03 % at 0.9 V, 0.08 to 2.73 % at 0.5 V and 0.05 to 3.43 % at 1.3 V, each with ff_cold sample 4 the worst. In CI its three rows run at tt alone, where they read 0.09 to 2.43, 0.08 to 2.54 and 0.06 to 2.88 % and are met.

## Mirror area

The six-unit references halve the references' share of the mismatch, but the units themselves still carry about 1.4 % (down) and more on the up side. The pump alone printed the spread of each current: with ib ideal, the up current varies by a sigma of 1.4 to 1.8 uA and the down current by 0.8 to 1.2 uA at 60 uA. More gate area at the same w/l keeps the units' saturation voltage and lowers the spread, but the units' drains are nu and nd, and their capacitance sets how much charge nu gives to out after nuc's dip (section "Attempts on the new construction"). Runs on the extracted pump:

| Units | Pump alone, 24 samples | Nominal nulls 0.5 to 1.1 V, 1.3 V: tt; ss_hot; ff_cold | nu's wire |
|---|---|---|---|
| first size, w=16 l=1 up, w=8 l=1 down, interleaved (as built) | 0.39 to 3.58 % | 1.4 to 3.8, -7.2; 9.8 to 15.7, -29.0; -7.8 to -6.6 | 30.6 fF |
| four times the area (w=32 l=2, w=16 l=2), interleaved | not run | 31.2 to 34.5, 21.8; 42.3 to 50.3, -13.5; 19.1 to 21.9 | 47.8 fF |
| four times the area, legs together with the references at the ends | 0.31 to 1.71 % | 30.3 to 32.6, 19.3; 40.8 to 47.7, -13.2; not run | 40.1 fF |
| twice the area (w=22 l=1.4, w=11 l=1.4), legs together | 0.33 to 1.86 % | 11.9 to 14.4, 2.8; 21.7 to 30.4, -21.9; 1.2 to 3.9 | 31.5 fF |

The row with twice the area met the three current-match rows of signoff/pll.toml on its block bench (1.84, 2.06 and 1.70 % over 24 samples). Under mismatch its nulls at ss_hot read 26.5 to 62.5 ps, 4 of 8 over 40 ps. At ff_cold, three of the first five samples went wrong: -115.5 ps at 1.1 V (sample 1), -515 ps at 1.3 V (sample 2) and -47.8 ps at 1.1 V (sample 5), with a gain at the null of 0.66 to 0.84. In sample 2 nu's idle level fell 113 mV below its active level at 1.3 V. A probe of that sample between pulses showed nu at 1.651 V, nucd at 1.620 V, vpc at 0.341 V and dump 34 mV below out, and found nothing out of place. The cause was not found, so the first size stays. Then pump_current_match of the pump alone stays pending; the project rows, at tt in CI, are met.

## The bench's null against the settled loop

Finding 25's check, repeated on the pump as built: the loop bench (`signoff sim signoff/pll.toml loop` at each corner, pump extracted) settled at tt at +0.7 ps after 160 reference cycles, at vctrl near 0.82 V, where the pump bench's nominal nulls are +1.4 ps (0.7 V) and +2.1 ps (0.9 V). At ss_hot the loop settled at -1.3 ps against +10.9 ps (0.9 V), and at ff_cold at -30.3 ps against -7.7 ps (0.9 V). The check holds at tt. At ss_hot and ff_cold the loop sits 12 and 23 ps earlier than the bench; that difference was not traced. lock_corners holds at every corner (30.6 ps at ff_cold, against 11.4 ps with the pump before).

## The 1.3 V point at ss_hot

The issue named three choices. Figures from the runs above:

- **Stack.** The emulated stack left a 39.4 ps step (measurement above). Not drawn.
- **Idle path as a copy of the output path** (attempts 3 to 6, as built). It removes the contracted rails and holds nu's idle level to the output path's level. It does not remove the step: 38.9 ps at ss_hot nominally (attempt 5), because the step comes from nuc's idle level, not nu's. Widening M6 to raise its cutoff (attempt 6) left a 47 ps step and moved every null up. A longer reset (attempt 7) let nu recover further and cut the step to 22.6 ps, but it moved every null about 15 ps negative, and the worst nominal null at ss_hot went from -29.0 to -34.0 ps.
- **Larger pump current with the filter scaled.** Not tried. The step is a charge set by nuc's and nu's capacitance, which grow with the devices that carry the current. A larger current at the same device sizes would need more overdrive than the 0.41 V left at 1.3 V and 1.71 V.

What would remove the step is an idle level of nuc that does not depend on vctrl. M6 can hold nuc near its active level only if it is off in idle, so its gate would have to switch. A switched gate of 18 um at l = 0.35 um draws about 60 fC from vpc at each edge, against the 0.8 pF on vpc, so it needs a rail of its own. That is the next attempt. Until then static_phase_error stays pending with the figures above.
