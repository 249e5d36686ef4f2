# Pump null at the worst reference

## Design

Every leak on the filter node reads largest at 50 MHz, the lowest reference, because it acts for
the whole cycle while the pump's pulses stay the same. The pump bench finds its null at 100 MHz
and prices it at 50 MHz:

- The null at 100 MHz is the skew at which the net charge into the filter node over a cycle is
  zero, the filter's own current included. The pump's charge comes from the sense source at its
  output, and the filter's current from a DC run on the same instance with vctrl held.
- The pump's idle output current comes from the operating point at the start of the pulse trains
  (inputs low, output held at vctrl).
- The 50 MHz null is the 100 MHz null plus (I_idle + I_filter) x 10 ns / gain at the null, where
  both currents flow into the filter node and a current that raises vctrl makes the feedback late.
  static_phase_error is the largest 50 MHz null over 0.5 to 1.3 V.

The gain at the null comes from a pair of skews 60 ps apart, each settled for two cycles, and the
null from a settled run at the pair's estimate. With one cycle of settling the pair read the gain
9 % low at tt and 0.5 V, and a pair alone missed the null by up to 4 ps at 0.9 V because the
PFD's gain changes where the up and down pulses cross, near the null.

## Check against a real 50 MHz reference

We ran a scratch copy of the bench with its period set to 20 ns (the deck's half clock, windows
and trains all follow the period), with the header of `signoff sim signoff/pll.toml pump --corner C
--samples 0`, schematic, no mismatch, pump code 3. The priced figures are null50_ps of the same
command at 100 MHz.

| Corner | vctrl (V) | Priced from 100 MHz (ps) | 50 MHz run (ps) | Difference (ps) |
|---|---|---|---|---|
| tt | 0.5 | -11.9 | -14.0 | -2.1 |
| tt | 0.7 | -8.9 | -5.9 | +3.0 |
| tt | 0.9 | -31.6 | -26.3 | +5.3 |
| tt | 1.1 | -47.1 | -42.5 | +4.6 |
| tt | 1.3 | +33.7 | +42.2 | +8.5 |
| ss_hot | 0.5 | -35.1 | -28.8 | +6.3 |
| ss_hot | 0.7 | -15.9 | -0.8 | +15.2 |
| ss_hot | 0.9 | -43.3 | -28.3 | +15.0 |
| ss_hot | 1.1 | -26.9 | -6.5 | +20.3 |
| ss_hot | 1.3 | +475.0 | +479.4 | +4.3 |

The priced figure does not agree with the 50 MHz run within 2 ps with the pump of this branch. It
misses by up to 8.5 ps at tt and 20.3 ps at ss_hot, nearly always on the early side.

## Cause

The pump's output does not come back to its DC idle current within a 10 ns cycle. In the
bench's own trains at tt the output current at the end of an up cycle is still 45 to 72 nA above
the idle current, and 20 to 41 nA below it after a down pulse, decaying over 4 to 6 ns. At ss_hot
the residues are 86 to 221 nA and 61 to 124 nA. At 100 MHz the next pulse cuts this tail off,
at 50 MHz it flows for another 10 ns, and the priced figure counts only the DC idle current in
its place. An exponential fitted to the last 5 ns of each train's cycle puts 2.4 to 3.7 ps of
the tt differences in the tails. At ss_hot the same fit leaves up to 22 ps unexplained, and these
runs do not show where the rest comes from.

## Series-switch pump

The same check on the series-switch pump and the filter with the kit's well diode, as they stood
on their own branches (scratch copies of the cells, otherwise the same commands), puts the idle
output current below 3 pA at tt and 0.09 nA at ss_hot, and the filter's own current at 0.14 to
0.15 nA at ss_hot:

| Corner | vctrl (V) | Priced from 100 MHz (ps) | 50 MHz run (ps) | Difference (ps) |
|---|---|---|---|---|
| tt | 0.5 | -0.4 | -1.0 | -0.6 |
| tt | 0.7 | +1.6 | +2.4 | +0.7 |
| tt | 0.9 | +4.9 | +5.9 | +1.0 |
| tt | 1.1 | +9.2 | +8.9 | -0.3 |
| tt | 1.3 | +6.1 | +3.1 | -3.0 |
| ss_hot | 0.5 | -13.5 | -9.1 | +4.4 |
| ss_hot | 0.7 | -11.8 | -11.7 | +0.0 |
| ss_hot | 0.9 | -7.4 | -8.1 | -0.7 |
| ss_hot | 1.1 | -1.9 | -5.5 | -3.5 |
| ss_hot | 1.3 | -25.0 | -29.0 | -4.0 |

The idle and filter currents now move the priced figure by less than 0.1 ps, so the differences
are what the null search itself gives at the two periods. It agrees within 2 ps at six of the ten
points. The search moves a null by about 0.5 ps at tt when it starts from another estimate, and
the rest has not been traced.

## Status

Not mended in the bench. The figure that the bench prints follows the pricing above and stands
as the specification's static_phase_error, with the differences in the tables as its known error.
A pump whose output settles within a few nanoseconds of each pulse makes the two agree. The
alternative, a null run at 50 MHz itself, doubles the length of every null run.

## Run time

Each control voltage now takes two DC runs, a settled pair of skews (six cycles), a settled null
run (three cycles) and a four-cycle train with the clocks stopped, where the bench took a
four-cycle bracket and a three-cycle null run before. Run side by side on the same machine, the
previous deck took 121 s of CPU at tt and this one 248 s. `signoff sim signoff/pll.toml pump
--corner tt --samples 8 -j 2` took 33.9 CPU minutes, about 4.2 minutes a sample, on a machine
shared with other runs. The bench is over its 22-minute share of CI by about a factor of two to
three. The cheapest levers are clocking the /8 stage from a buffer, as the model bench does, which
moved the nulls by less than 0.6 ps when it was last tried, and fewer control voltages.
