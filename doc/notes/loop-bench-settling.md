# Settling of the loop bench

## Design

Every transient of the loop bench is sized by a count of periods, never by a fixed time. Each run
is an ngspice session in pipe mode that pauses at a breakpoint, is read, and resumes from its own
state (see the note "Pausing an ngspice transient").

| Run | Length |
|---|---|
| band count, whole core with hold asserted | 16 ring periods to settle, 8 counted |
| vctrl search, whole loop opened after the pump | 24 periods to settle, 24 counted |
| free run, to time the first feedback edge | 12 ring periods, then 2 more for the reference's first edge |
| closed loop | 60 reference cycles, then 10 more at a time until settled, at most 300 |

A run sized from a guessed frequency resumes for the missing periods when the ring runs slower
than guessed. The closed loop prints cycles_run, drift_ps (the error's change over its last ten
cycles) and trend_ps (the same change taken from the means of the last two blocks of 8 cycles).

The loop counts as settled when trend_ps is under 0.5 ps now and at the two looks 8 and 16 cycles
earlier. The comparator clock, the reference over 8, puts a ripple of about 1 ps on single cycles,
which a difference of two single errors reads as drift, and blocks of whole comparator periods
drop it. The earlier looks are there because the error turns at the top of the step response,
and at tt the trend of its tail falls to 0.3 to 0.5 ps between cycles 70 and 90 before it rises
again to 1.7 ps.

## What failed

- At ss_hot the bench aborted with "3 rising edges after 15 ns, need 4". The free run and the
  vctrl search lasted fixed times (15 ns, and 60 ns with the count after 30 ns).
- The closed loop ran a fixed 80 reference cycles, and its figure did not say whether the error
  had settled. At ss_hot it read 61.5 ps (final -59.5 ps, drift +2.2 ps), which was taken for the
  pump's static offset.
- With the rule at 1 ps, two runs of tt that differed only in where the vctrl search stopped
  inside its tolerance (799.95 and 799.92 MHz) ended at 140 and at 90 cycles, with peaks of 21.0
  and 27.9 ps over their last ten. The second stopped in the pause of the tail near cycle 80.
- The phase step came out at 429 to 433 ps instead of 500 ps. The reference's lag was read from an
  unloaded copy of its buffer and from the middle of the source's edge, not its start.

## Cause of the long tail

The filter's zero (R times C1, about 1.6 us at tt) leaves a slow closed-loop pole close to it. After
the phase step the errors of the first 20 cycles add up to about 3.8 ns, so the pump puts about
0.15 pC on the filter at 40 uA, and C1 gives that charge back over the slow pole, as a tail of
opposite sign. At
tt the error undershoots to -30 ps near cycle 32 and then creeps back by 0.3 to 1.7 ps every ten
cycles up to cycle 120, and by 0.2 ps at cycle 300. At ss_hot it undershoots to -76 ps and still
creeps back by 2 ps every ten cycles at cycle 120. A drift under 2 ps over ten cycles therefore
still leaves tens of picoseconds to come. A preset 0.1 mV off on C1 excites a tail of the same
size, so the vctrl search to 1e-4 of 800 MHz (about 0.05 mV) is needed.

## Fix

- Runs by count, as in the table above, at every corner.
- The closed loop ends by the settling rule above or at 300 cycles.
- The free run starts the reference after the first feedback edge and times the reference's own
  first edge at the PFD input, so the step is 500 ps to within 2 ps.

## Results

Schematic, `signoff sim signoff/pll.toml loop --corner tt,ss_hot,ff_cold`, the three corners side
by side.

| Corner | Band | Cycles run | Peak of last ten | Final error | drift_ps | trend_ps | Power | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 230 | 16.0 ps | -15.6 ps | +0.38 ps | +0.39 ps | 5.94 mW | 14.9 min |
| ss_hot | 0 | 300, the cap | 33.3 ps | -32.7 ps | +0.61 ps | +0.63 ps | 4.07 mW | 17.7 min |
| ff_cold | 2 | 190 | 38.5 ps | -37.6 ps | +0.40 ps | +0.49 ps | 8.06 mW | 14.8 min |

CPU is the ngspice time of the whole bench at the corner (hold point, band counts, vctrl search,
free run and closed loop), of which the closed loop took 13.2, 15.6 and 12.0 minutes. The three
corners ran in 17 min 46 s of wall time. The step read 500.0, 499.9 and 501.8 ps. At every corner
the error still moves towards zero when the run ends, so each peak is above the settled error.

A run of the same bench at tt held to the 300-cycle cap ended at -13.5 ps, with a drift of 0.2 ps
over its last ten cycles (peak over the last ten 13.7 ps). An exponential fitted to its tail from
cycle 60 gives a time constant of 114 cycles and a settled error near -10.5 ps. That value is an
extrapolation, not a simulated figure. The lock rows judge the peak over the last ten cycles of
the run as it ends, so at ss_hot, where the tail is slowest, the figure still carries part of the
tail.
