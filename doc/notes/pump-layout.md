# Charge pump layout

The sections below describe how the pump was first drawn. The redesign with matched windows changed the rows' contents: the dump paths are copies of the output paths, the gate rails and their replicas are gone, the references are six units each, and the up and down drives are mirror images in the switch rows. The design note "Charge pump with matched windows and mirrors" describes that layout and its extraction.

The pump is drawn by `layout/charge_pump.py` on `klayout.db` and checked by signoff (KLayout's and Magic's DRC decks, Magic extraction and netgen). The GDS is built from the script by `make gds` and is never committed. `doc/img/charge_pump_layout.png` is drawn from the built GDS by `layout/plot.py`.

## Floorplan

Six rows of transistors sit above the decoupling capacitors and rail resistors. From the top:

| Row | Contents |
|---|---|
| PMOS support | reference stacks, code inverters, follower PMOS |
| up sources | the six M5 legs with every vbp copy between them, dummies at the ends, then xpvgh |
| PMOS switches | up level shifter, M6, M6d, M6s, M6e, M2, down shifter PMOS |
| NMOS switches | up shifter NMOS, M7, M7d, M7s, M3, down shifter NMOS |
| down sources | the six M8 legs with their references between them, dummies, xnwide, xnvgl |
| NMOS support | reference stacks, code switches, follower NMOS |

Each row has a tap ring, on vdd in an n-well for PMOS rows and on vss for NMOS rows. Every device is drawn with its fingers as in the schematic, so the extraction bins the models exactly as the schematic does. The two switch groups start at the same x. The unit sources are interleaved with their references at the unit level rather than finger by finger.

Wiring runs on met2 tracks in the channels between rows. A channel has a lower half for the pins of the row below and an upper half for the row above, so met1 pins from the two sides never meet. A net with tracks in both halves of one channel is joined by a met3 jumper near its pins, and any other net by a met3 riser left of the rows. The steering nodes, their cascode source nodes and the switch gates take the tracks nearest their rows, with half a pitch free on either side. nu lives in the channel between the up sources and the PMOS switches, and nd in the mirror channel below.

## Loop start-up

The start-up of the vnc and vbp loop is a block of its own at the lower left, left of the met3 risers, with two small rows, an xhigh_po snake and its own channels. `startup()` draws it after the pump is routed, so no row, track or pad of the pump moves. vbp, ib, vdd and vss reach it through their risers, which continue down to its tracks. The design note "Bias start-up from a supply ramp", section "Start-up at the slow crossings", gives its circuit and figures.

## DRC failures

- Vertices off the 5 nm grid (5360 on licon alone), from contact grids centred on odd widths. Every coordinate is now rounded to the grid, and contact grids start on it.
- via2 cuts 0.205 um long, where a jumper centre off the grid was rounded on both edges. Via centres are rounded before the cut is drawn.
- li spacing at the ring corners, where the horizontal li stopped 0.02 um short of the vertical li. The two now overlap.
- The ring's tap type was taken from the row's device type, so NMOS rows sat in an n-well. The ring of a PMOS row is an n-tap and the ring of an NMOS row a p-tap.

LVS matched the 112 devices and 11 ports at the first run.

## Extraction against the schematic's wire loads

The first floorplan had four rows, with every non-steering device in the two switch rows. Its extraction (`signoff extract`, capacitance only) against the wire loads that the schematic then carried:

| Net | Schematic load | First floorplan | As drawn |
|---|---|---|---|
| nu | 8 fF | 35.5 fF | 29.3 fF |
| nd | 5 fF | 20.7 fF | 29.2 fF |
| nuc | 1 fF | 27.9 fF | 10.5 fF |
| ndc | 1 fF | 8.8 fF | 10.6 fF |
| gu / gd | 2 fF | 23.9 / 18.9 fF | 20.2 / 20.0 fF |
| gsu / gsd | 2 fF | 27.5 / 19.7 fF | 17.9 / 17.9 fF |

The extraction was made with the rows fully wired; the arrays were not extracted on their own first. The middle channel carried about fifty tracks, so the pins of the switch rows ran 25 um through it. Moving the bias stacks, code switches and follower into rows of their own above and below cut nuc to 10.5 fF.

nu stays about 11 fF above nd. The up legs have four fingers against two for the down legs, so nu has twice the drain strips, and the up row is 70 um long against 35 um. Most of the difference is coupling to vdd, vbp and the well under the strips. The lighter net of each pair now carries a met2 stub past its last pin, which brings each pair within 0.12 fF after the compaction below (nu 30.08 and nd 29.96 fF, nuc and ndc 6.88 fF, gu 18.22 and gd 18.28 fF, gsu 15.59 and gsd 15.64 fF, dmu 12.14 and dmd 12.23 fF, from `signoff extract`). A first attempt with plates of met1 over a grounded li plate carried 3 to 11 fF on the long met2 run out to the plate before any plate was added, and a plate's first connection left a gap between the track and its extension, so it floated and changed nothing. The stubs replaced both.

## Nulls of the extracted pump

With the wiring balanced, the nominal nulls of the extracted pump (pump bench, code 3, 50 MHz, in ps) sat later than the schematic's by about 10 ps at tt and 25 ps at ss_hot, except at 1.3 V:

| Run | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|
| schematic, tt | 2.4 | 4.2 | 7.0 | 9.1 | 7.2 |
| extracted, tt | 11.6 | 12.9 | 16.7 | 20.1 | 12.3 |
| schematic, ss_hot | 1.4 | 1.8 | 6.8 | 8.8 | -7.2 |
| extracted, ss_hot | 25.5 | 25.2 | 30.0 | 33.9 | -15.8 |

The schematic rows have the schematic's wire loads removed. The shift grew with the corner's delays, so it came from timing rather than charge. A copy of the schematic with every extracted total lumped to ground gave -20 ps at ss_hot instead of +25, and with the gate nets reset in that copy +1 ps, so the shift comes through the couplings between nets rather than their totals. The largest change on the up side's timing path was upd, 17 fF against 1 fF with 3 fF of it to up_b.

## Static phase error of the drawn pump

Three attempts were recorded on the extracted pump. Each row gives the nominal nulls at ss_hot, the worst corner, from the pump bench as it stood.

1. **Delay stage.** xlsu_8 and xlsu_9 drive upd, which sets when M6s turns on and off, and scaling them moved the nulls about twice as far at ss_hot as at tt, as the extraction had. At 1.5 times their first width the nulls moved by -9 ps at ss_hot and -4.5 ps at tt, at twice by -16 and -9 ps, and at three times (kept) the nulls at ss_hot were 3.2, 3.0, 7.0, 11.1 and -37.0 ps, at tt -2.9 to 7.4 ps and at ff_cold -15.3 to -4.5 ps. Scaling the gate dummies on up with xlsu_8, so that up and up_b keep equal loads, moved the nulls 35 ps early, so the dummies keep their size. The null at 1.3 V and ss_hot did not follow the others.
2. **Cascode source nodes.** A probe of the extracted pump in a scratch copy of the deck showed why. Between pulses nuc floats down until M6 cuts off, 1.15 V at ss_hot, but at an output of 1.3 V it can fall no lower than the output, so it swings 0.23 V instead of 0.36 V when M6s closes, and the up side loses about 0.9 fC less at 1.3 V. The schematic had this too, with 1 fF of wire on nuc in place of 10.5 fF. The rows were lined up on the side where their pins leave, the out strips of M6 and M7 were taken up and down away from the nuc and ndc pins, and nuc and ndc were put on the cascodes' odd strips, which brought nuc to 6.9 fF and ndc to 7.7 fF. The nulls at ss_hot became -2.5, -2.1, 2.4, 3.9 and -37.9 ps: no change at 1.3 V.
3. **Centring.** With the up side's nu dummy xm6e at 8 um instead of 6 um the nominal nulls at ss_hot were 13.5 to 22.1 ps and -21.2 ps at 1.3 V, and at tt 7.5 to 18.2 ps. Six mismatch samples at ss_hot reached -49.4, 88.5, -23.5, 19.7, 53.0 and -10.6 ps, against 14.4 to 38.2 ps over eight samples on the schematic, so the width stays at 6 um.

A fourth change, the gate bars of the unit-source rows turned away from the steering channels, moved nu's coupling from vbp to the well and left nu at 31.3 fF, so it was not kept.

The spread under mismatch is wider than the schematic's and the 1.3 V point is 40 ps from the rest at ss_hot. The fix that remains is to take nuc and ndc off the wiring altogether: draw each series switch and its cascode as one stack sharing an uncontacted diffusion, which needs the two devices at one finger width and takes away the nuc and ndc dummies.

## Operating point at ff_cold

With the compacted rows the pump bench's first transient at ff_cold found no operating point ("singular matrix: check node xbias.dvb", then "Transient op failed"), as an earlier pump had (note "Pump series switches: failures on the way"). It depends on the netlist's order, since the layout before the compaction converged. In scratch copies of the deck at ff_cold, a pivot threshold of 1e-2 converged at 0.5 V and failed at 0.7 V, a larger gmin converged but added 0.75 nA to the idle current at tt, and source and gmin steps of 50 gave a wrong state. The default sparse solver in place of KLU converged at every point (-25.9, -13.8, -15.0, -13.2 and -7.7 ps from 0.5 to 1.3 V), but it read the idle and filter currents from the DC runs and trains as 0 or 0.95 uA instead of a few pA, which put idle_term at 312 ps at tt. The deck then set KLU after the reset of its DC runs and trains and left the closed-loop runs on the sparse solver. A scratch copy of that deck at ff_cold gave the same nulls and idle currents of 8.9 pA at 0.5 V to -5.9 pA at 1.3 V, in 319 s of CPU against about 180 s for KLU alone at tt. On the merged netlist of the next section KLU found every operating point (three corners nominal, and 24 samples in `signoff run signoff/charge_pump.toml --only spec`), so every run of the deck now sets it.

## Merged fingers

Magic writes each finger of a drawn transistor as a device of its own, 260 fingers for the pump's 97 transistors, and the pump bench took about 4 minutes a run on that netlist: 98.5 and 100.3 CPU minutes for the 24 runs in each of signoff/pll.toml and signoff/charge_pump.toml in the CI run of the layout branch (run folders' times), against caps of 22 and 30. `layout/merge_fingers.py` writes each group of fingers that share model, length, finger width, gate, bulk and diffusion nets as one transistor with nf fingers, the widths, junction areas and perimeters summed, and keeps all 993 wire capacitances (2043 fF). `make pex` runs `signoff extract` and the merge into build/pex/charge_pump.spice, which both configurations name as the pump's extracted netlist; signoff's pex check matches it to the schematic (112 devices, 11 ports) and reads its 2043 fF.

One nominal run of the pump bench (`signoff sim signoff/charge_pump.toml pump --samples 0 -j 1` on scratch copies of the configuration, four to six such runs at once on the 8 cores), CPU seconds:

| Corner | Magic's netlist | Merged | Merged, KLU in every run | Magic's netlist, KLU in every run |
|---|---|---|---|---|
| tt | 249 | 173 | 146 | |
| ss_hot | | 141 | 128 | |
| ff_cold | 306 | 194 | 171 | 238 |

Grounding every coupling under 0.2 fF as well (454 capacitors left) saved another 8 % at tt; it was not kept, since the steering nodes' couplings to the switch gates are what sets the null. The nominal figures move with the netlist by about as much as the deck's tolerance: static_phase_error 7.7 and 9.8 ps at tt and 19.2 and 16.9 ps at ff_cold (Magic's and merged), and the null at 1.3 V and ff_cold moved from -14.2 to -1.2 ps on Magic's netlist when only the solver changed. The 24 samples took 52.7 CPU minutes on the merged netlist with KLU (`signoff run signoff/charge_pump.toml --only spec -j 7`).

ngspice draws mismatch in netlist order, so the merged netlist gives another set of samples from the same spread: static_phase_error 6.7 to 80.4 ps over the 24 against 9.2 to 71.0 ps on Magic's netlist, and pump_gain_at_null down to 0.824 at ss_hot sample 8 against 0.891. The samples whose gain falls under 0.85 (ss_hot samples 2, 5 and 8 at 0.853, 0.853 and 0.824) are those with the largest nulls (70.3, 59.7 and 80.4 ps), where the up and down pulses differ most in width, so that row waits for the same fix as static_phase_error.

## Charge table of the loop at ff_cold

In the same CI run the loop bench stopped at ff_cold before its closed loop: the pump table from which the model takes its charge per cycle rose where it must fall, -0.306 fC at -11.03 ps (the null run) and -0.227 fC at -8.46 ps (the second point of the gain pair). The pair's second point is cycle 5, after three cycles at the other skew, and it read 0.20, 0.19 and 0.28 fC above the line through the null run's point and the pair's first at tt, ss_hot and ff_cold, while it lies within a few ps of the null run's point. At tt and ss_hot the order held by chance: at tt the two points were 0.22 ps apart and 0.22 fC apart. The table now leaves that point out; the null run's settled point stands near the null.
