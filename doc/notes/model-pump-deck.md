# Pump figures of the model, from the pump bench's circuit

## Design

The model bench, the noise bench and the loop bench's model comparison take the pump from the
circuit of the pump bench's own deck (`bench.pump.netlist()`), wired as pll_core, with a control
section of their own at the lock voltage (`pump_control` in bench/parameters.py). It runs, at a
20 ps maximum time step:

- DC runs of the up and down currents at every icp code with the output held, and the filter's own
  current at the running code;
- two long pulses (0.8 ns), for the pump's delay and the current of a long pulse on each side;
- the pump bench's pair of skews, 20 ps either side of the null, each point read in the third cycle
  at its skew, run again about its own null while that lies more than a step outside the pair; its
  slope is the gain at the null;
- three cycles at the pair's null, whose last cycle's charge steps the null by that gain.

The loop bench also asks for the charge of one reference cycle against the error at ten more
errors, from 300 ps before the null to 700 ps after it, two to a run, each read after two cycles at
its skew. With the pair's points and the null run's point this gives the charge table of the model
(note "First cycles of the model comparison").

## Agreement with the pump bench at tt

| Run | vctrl | Null | Gain at the null | Maximum step |
|---|---|---|---|---|
| pump bench, `signoff sim signoff/pll.toml pump --corner tt --samples 0`, run folder `pump_tt` | 0.7 and 0.9 V | 7.73 and 9.78 ps | 61.85 and 61.79 uA | 50 ps |
| the same, interpolated | 0.8197 V | 8.95 ps | 61.8 uA | 50 ps |
| model bench, run folder `model1_tt` | 0.8197 V | 9.75 ps | 56.3 uA | 20 ps |
| model bench's control alone, same vctrl, pair run until centred on its null | 0.8197 V | 6.34 ps | 57.0 uA | 20 ps |
| model bench's control alone | 0.9 V | 9.68 ps | 57.6 uA | 50 ps |
| model bench's control alone, with the charge table | 0.9 V | 5.76 ps | 58.8 uA | 20 ps |
| loop bench's block runs with the charge table, run folder `loop2_tt` | 0.8232 V | 10.63 ps | 62.2 uA | 20 ps |
| transistor loop after 178 cycles, run folder `loop1_tt` | 0.8232 V | 8.53 ps | | 20 ps |

Every figure is of the schematic. The nulls agree within 1 to 4 ps. The gains at the null agree
within 1 to 9 %, more than the few percent that we aimed for. The same control read 56.3 uA at
0.8197 V in the model bench and 62.2 uA at 0.8232 V in the loop bench, so the spread lies in the
pair, not between the decks.

## Why the gains differ

The charge near the null is not a straight line at the level of 0.3 fC. At 0.9 V and tt the table
gave 1.955 fC at -22.6 ps, -0.276 fC at 10.4 ps and -0.434 fC at 18.0 ps, so the slope is 67.5 uA
on one side of the null run's point and 21 uA on the other, while the chord over 700 ps is 59 uA.
The pump bench's pair at 0.9 V sat at -12.6 and 28.0 ps (1.450 and -1.067 fC) and the model bench's
at -22.6 and 18.0 ps. Both pairs are 40 ps wide and both straddle the null, and they read 61.8 and
58.8 uA. A pair of 40 ps against 0.3 fC of scatter can read up to 10 % apart, and the null moves by
up to 5 ps (0.3 fC at 60 uA). A pair run again until it sat centred on its own null moved the gain
by 1 % and the null by 3.4 ps, so that step was not kept.

The maximum step of the pump bench's deck moves its null too. At 0.9 V the same control read
9.68 ps at 50 ps and 5.76 ps at 20 ps.

## What this leaves

The model's small-signal figures use the gain of its own pair. A gain 9 % higher (the pump bench's)
would raise the bandwidth about in proportion. The model comparison of the loop bench does not
depend on the pair, because its time-domain model follows the charge table.

## Renamed devices

`make pump-renamed` ran the pump, model and noise benches at tt on the schematic and on copies of
charge_pump and loop_filter with every device renamed. All 105 figures agree (8 of the model bench,
19 of the noise bench, the rest of the pump bench), for example bandwidth_ratio_max 0.0585135 and
jitter_rms_ps 8.74917 on both sides, so the three benches read the pump and the filter at ports and
named nets alone. A row that misses makes `signoff sim` fail, so the target now lets every run
finish and judges them by the comparison, which fails where a bench did not finish or printed
nothing.
