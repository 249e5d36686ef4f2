# Pump bench run time and settling

## What failed

The first pump bench searched each null with separate runs of four cycles each. It needed 17 transient runs and 5 min 49 s of CPU at typical, against a budget of one minute a sample. With the default reltol and a 50 ps step limit, the net charge also came out 0.25 fC (6 ps) off the value at a 2 ps step.

## Fix

- Each control voltage now takes two runs. The first measures cycle 1 at the guess less 40 ps and cycle 3 at the guess plus 40 ps, each after a cycle at the same skew. The second settles two cycles at the secant estimate and measures the third. With three cycles of settling instead of two the nulls at tt differed by at most 0.25 ps, and the bench took 15 % more CPU.
- The guess for each point is the null of the point before.
- `reltol=1e-4` with a 50 ps step limit is within 0.03 fC of the 2 ps result, and KLU is about 25 % faster than the default solver here.

The bench takes 80 to 110 s of CPU a sample, still over the budget. A gain taken from two skews in the same run read 20 uA at ss_hot against 29 uA from separate runs, because each cycle remembers the one before. Measuring each skew after a cycle at the same skew brought the two within a few uA.

## Scratch runs against the bench

`signoff sim` runs ngspice with `ngbehavior=hsa`, which picks model bins by finger width. Our scratch decks did not set it at first, and their nulls differed from the bench by 20 ps at typical and by up to 240 ps at ss_hot, 1.3 V. Scratch runs now use the same spinit.

## CPU share in CI

CI runs this bench 27 times (tt, ss_hot and ff_cold, each nominal and 8 samples) within a share of 22 CPU minutes, about 0.8 CPU minute a run. We looked for a cut that keeps every figure of pump_figures.json within 0.5 ps (nulls, on-times, static_phase_error and the terms), 1 % (gains, currents) and 0.1 fC (charges) of the deck as it stands. We found none, and the deck is unchanged.

### Where the time goes

The search already runs the fewest transients it can. In every run below each control voltage took one pair, one null run and one train, and only the first point's train needed a second try. The runs are `signoff sim signoff/pll.toml pump --corner C -j 1` on the schematics, on a machine shared with other runs (load 4 to 9 on 8 cores), so CPU times vary by about 10 %.

| Corner | Samples | CPU per run | Time points in the pair, null and train runs |
|---|---|---|---|
| tt | 0 | 122 s and 129 s | 2630 to 2660, 1310 to 1320, 1070 to 1080 |
| ss_hot | 0 | 112 s | 2380 to 2410, 1180 to 1190, 1045 to 1055 |
| ff_cold | 0 | 153 s | 2745 to 2760, 1350 to 1360, 1080 to 1100 |
| tt | 2 | 138 s | 2655 to 2680, 1310 to 1330, 1070 to 1090 |

A copy of the tt deck with a time stamp after each command spent, by the wall clock, 12 to 15 s on each pair, 6.4 to 7.4 s on each null run, 3.9 s on each train, 0.3 s on each reset and 0.2 to 0.5 s on each operating point. The pair and null runs hold 73 % of the time points, so a run of 0.8 minute needs them cut by about two thirds. Their steps are set mostly by the edges of the half clock, divider, PFD and pump. With a 200 ps step limit in place of 50 ps everywhere, a pair still took 2250 points against 2640, and the tt run as a whole took 23 % fewer points.

### Numerical spread of the figures

The figures move by more than the tolerances above whenever the time steps of their runs change, even slightly. Each row below is a copy of the deck that `signoff sim` wrote for the corner, run by ngspice with the same start-up file and netlists (schematic, nominal) and one setting changed, against the deck as it stands.

| Change | Corner | Null | Gain | On-time | Charge lost per pulse |
|---|---|---|---|---|---|
| Estimate, pair and null step limit 49 ps | tt | 1.01 ps | 1.5 % | 0.58 ps | 0.03 fC |
| Estimate, pair and null step limit 49 ps | ss_hot | 1.79 ps | 5.1 % | 1.04 ps | 0.06 fC |
| Estimate, pair and null step limit 49 ps | ff_cold | 1.17 ps | 4.5 % | 0.80 ps | 0.08 fC |
| Every step limit 25 ps | tt | 0.51 ps | 2.4 % | 1.13 ps | 0.09 fC |
| Every step limit 200 ps | tt | 1.33 ps | 3.7 % | 1.28 ps | 0.08 fC |
| Train step limit 100 ps | tt | none | none | none | 0.07 fC |
| Train step limit 100 ps | ss_hot | none | none | none | 0.08 fC |
| Train step limit 500 ps | tt | none | none | none | 0.41 fC |

The largest move over the five control voltages is given. The charges move less than 0.1 fC in most rows, but steering_term_ps divides their difference by the gain, so 0.03 fC is already 0.5 ps. It moved by 1.46 ps at tt and 1.66 ps at ss_hot with the trains alone at 100 ps. The search's starting point does the same. At tt the 0.9 V null came out 0.63 ps larger when that point followed 0.5 V in place of 0.7 V.

A faster deck can meet the tolerances only where its pair, null and train runs stay exactly those of the present deck, and those runs take nearly all of its time. The one change of that kind we tried takes the down-side DC run from the up-side solution by altering the drivers' DC values, without a reset. It gave the same figures at tt to every printed digit and 129.8 s of CPU against 128.7 s for the present deck run beside it, so it was not kept.

The spread comes from the truncation-error control, not from the step limit or the Newton tolerance. Copies of the tt deck run at 0.5 and 0.9 V only (0.9 V following 0.5 V) gave these figures:

| Options | Step limit | Null at 0.5 / 0.9 V | Gain at 0.5 / 0.9 V | Points in a pair | CPU |
|---|---|---|---|---|---|
| reltol=1e-4 (the deck) | 50 ps | 5.84 / 10.42 ps | 61.2 / 62.0 uA | 2630 | 66 s |
| reltol=1e-5 trtol=70 | 50 ps | 4.85 / 9.74 ps | 61.3 / 61.5 uA | 2630 | 66 s |
| reltol=1e-5 trtol=70 | 49 ps | 4.88 / 10.30 ps | 60.0 / 60.9 uA | 2650 | 66 s |
| reltol=1e-5 | 50 ps | 5.96 / 11.73 ps | 57.5 / 58.6 uA | 5290 | 112 s |
| reltol=1e-5 | 49 ps | 5.95 / 11.62 ps | 57.6 / 58.7 uA | 5310 | 117 s |

With trtol raised ten times the truncation tolerance is about that of the deck while each Newton solution is ten times tighter, and the spread stays. With reltol=1e-5 alone the figures hold within 0.11 ps, 0.2 % and 0.005 fC under the same change of step limit, and they differ from the deck's by 1.3 ps in the 0.9 V null, 6 % in the gain and 0.16 fC in the charge lost per down pulse. The deck's own figures are therefore good to about 1 to 2 ps in the nulls and 5 % in the gain, and a finer truncation tolerance costs twice the time points.

The whole sweep with reltol=1e-5, run the same way at each corner, moves the row figures as below (the deck's figure, then the reference's). Pointwise, the nulls moved by up to 1.9 ps at tt, 2.8 ps at ss_hot and 1.5 ps at ff_cold, the gains by up to 6.2 %, 4.3 % and 1.7 %, and the charge lost per down pulse by up to 0.18, 0.12 and 0.26 fC.

| Corner | static_phase_error_ps | pump_gain_ua | gain_ratio_min | steering_charge_diff_fc | steering_term_ps | CPU |
|---|---|---|---|---|---|---|
| tt | 13.51, 15.05 | 61.24, 57.47 | 1.044, 0.980 | 3.15, 3.27 | 51.5, 55.5 | 257 s |
| ss_hot | 11.55, 14.36 | 43.42, 44.34 | 0.934, 0.954 | 2.27, 2.32 | 49.9, 51.0 | 228 s |
| ff_cold | 8.17, 8.49 | 75.51, 75.63 | 1.024, 1.026 | 3.29, 3.46 | 42.9, 45.3 | 318 s |

The reference is not free of the spread either. With the estimate, pair and null at a 49 ps step limit it moved the nulls by up to 0.41 ps and the gains by up to 1.1 % at ss_hot, and by 0.03 ps and 0.2 % at ff_cold, against 1.79 ps and 5.1 %, and 1.17 ps and 4.5 %, for the deck.

### What a cut needs

A deck at 0.8 CPU minute a run must do less work on each point (fewer cycles in the pair and null runs, or fewer runs), drive fewer edges (the /8 stage clocked from a buffer) or sweep fewer control voltages. Each of these moves the figures, so it has to be judged against a reference run with reltol=1e-5 rather than against the present deck, whose figures differ from that reference by more than the tolerances used here. The reference itself took 228 to 318 s of CPU a run, about twice the deck, so with the present search a bench whose figures hold to 0.5 ps and 1 % needs more than the present share of CI, not less.

## Cut against the reference

We looked again for a deck of at most one CPU minute a run at tt, ss_hot and ff_cold, judged against a copy of the deck at reltol=1e-5 (the reference) rather than against the deck itself. A cut had to hold static_phase_error_ps within 2 ps of the reference at each corner and on ss_hot samples 1 and 2, gains within 5 % and charges within 0.2 fC. We found none, and the deck is unchanged. Every figure below is from the schematics, each run `signoff sim signoff/pll.toml pump --corner C --samples 0 -j 1` (or `--samples 2` for the samples), on a machine shared with other runs. Figures of single null runs and operating points come from scratch copies of the decks that `signoff sim` wrote, run by ngspice with the same start-up file.

### The deck against the reference

| Run | static_phase_error_ps, deck and reference | Largest null move | Largest gain move | Largest charge move |
|---|---|---|---|---|
| tt | 9.71, 10.96 | 1.81 ps | 4.3 % | 0.19 fC |
| ss_hot | 11.74, 11.20 | 1.85 ps | 4.2 % | 0.15 fC |
| ff_cold | 6.10, 5.48 | 0.98 ps | 1.7 % | 0.25 fC |
| ss_hot sample 1 | 38.22, 35.70 | 2.52 ps | 1.5 % | 0.17 fC |
| ss_hot sample 2 | 28.96, 31.40 | 2.45 ps | 1.2 % | 0.13 fC |

The moves are the largest over the five control voltages, nulls read at 50 MHz and charges lost per up or down pulse. The deck itself misses the 2 ps bound on both samples and the charge bound at ff_cold, so no cut at reltol=1e-4 can be shown to meet them.

| Run | Deck, CPU | Reference, CPU |
|---|---|---|
| tt | 112 s alone, 110 s beside other runs | 203 s |
| ss_hot | 97 s alone, 105 s beside other runs | 179 s |
| ff_cold | 131 s alone, 122 s beside other runs | 217 s |
| ss_hot samples 1 and 2 | 243 s for both | 356 s for both |

"Alone" means a load of 1 to 4 on the 8 cores, "beside other runs" 6 to 9.

### Fast feedback clock

The cut we tried hardest clocks the /8 toggle through a kit buffer from a source, in place of the /4 toggle and its half-rate clock, and runs every transient at reltol=3e-5 with a 1 ns step limit (200 ps in the trains). Three shapes of that clock were run, all with the buffer placed after every other device.

| Clock | CPU at tt beside the deck | static_phase_error_ps move, tt, ss_hot, ff_cold | On samples 1 and 2 | Largest gain move |
|---|---|---|---|---|
| /4 toggle's edges, 50 % duty | 102 s and 103 s against 110 s | -0.32, +0.36, -0.06 ps | +1.59, -0.81 ps | 5.2 % (ss_hot, 0.5 V) |
| The same edges, 500 ps wide | 20 % fewer iterations and time points | -0.46, +0.22, -0.33 ps | +1.13, -2.24 ps | 8.2 % (sample 2) |
| ref and fb high for 1 ns | 89 s against 110 s | -0.62, +0.16, -0.15 ps | +0.81, -1.40 ps | 4.6 % (sample 1) |

None comes near one minute, and each misses a bound somewhere or changes the bench. With ref high for 1 ns the PFD's precharged nodes hold for 9 ns before the next edge in place of 5 ns, and its supply current read 39.5 uA against 35.7 uA at tt, so the bench no longer drives the PFD as the loop does. The other benches that take this circuit would have kept the divider through a parameter, and the model bench's pump deck gave the same null, gain and currents to five digits at tt with it.

Other things we learnt on the way:

- ngspice draws mismatch values in netlist order. With the clock buffer placed among the divider, each ss_hot sample was another circuit, and its nulls moved by 14 to 20 ps. Any device added to the bench must come after the blocks.
- With the fast clock at reltol=1e-4, a null run at 0.9 V and tt read 3.6 ps against 7.8 ps at 1e-5, and a whole run missed the reference's nulls by up to 21 ps and its gains by up to 24 %. The half clock's edges every 1.25 ns keep the steps short at 1e-4.
- reltol=5e-5 saved no CPU against 3e-5 at tt (84 s and 86 s) and moved a charge by 0.55 fC.
- `option reltol=...` after a `reset` holds for the next transient, but `reset` restores the netlist's value. Options changed between `stop` and `resume` take no effect, so the settling cycles cannot run at a looser tolerance than the measured one.
- Each closed-loop transient spends about 1 s of its operating point in gmin stepping for the .ic that starts fb low, and a run has eleven of them. Without the .ic the operating point takes 0.3 s, but fb starts high and the PFD holds up asserted, which pumped 106 fC in cycle 0 and moved the null read in cycle 2 by 5 ps. With ref high as well, up and down both sat at 1.5 V and the operating point took as long as before.
- At reltol=3e-5 a control voltage at tt took 8.1 s in the pair, 4.8 s in the null run, 2.4 s in the train and 0.5 s in the DC runs (fast clock, ref and fb high for 1 ns).

### What is left

With the present search each control voltage needs nine closed-loop cycles (two of settling before each of three measured cycles) and a four-cycle train. At reltol=3e-5 the figures already sit at the edge of the bounds above, and even there the fastest clock we found took 71 to 101 s a run (tt, ss_hot and ff_cold, ref and fb high for 1 ns). One minute would need about half the cycles per control voltage, which means another definition of the gain at the null or of the settling. That is a change to the rows, not to the bench.
