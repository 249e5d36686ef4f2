# CI over its CPU budget

## What failed

CI must stay under 200 CPU minutes so that a 2-core machine finishes it within 120 minutes. The
first CI run with the closed loop on transistors (`.ci/run` on a clean clone, 8 cores) took
224 CPU minutes of user time and 36 min 19 s of wall time. By bench, from the times of the run
folders:

| Bench | Runs | CPU minutes |
|---|---|---|
| duty | 18 (6 samples at each corner) | 143 |
| loop | 3 (one a corner, 100 reference cycles) | 40 |
| pump | 24 (8 samples at each corner) | 18 |
| pump again, for the mirror-leg fault | 24 | about 20 |
| vco | 3 | 3 |
| divider | 4 | 1 |

Runs side by side on 8 cores took 25 to 35 % longer than the same runs alone.

## Cause

The duty bench's trim search follows the logic's sequence: six bits, each decided by a swapped
pair of comparator decisions on the third and fourth comparator clocks after the code changes,
about 2 us of 800 MHz transient with the whole output path. The duty detector bench shows why the
wait is that long: its averager takes 200 to 240 ns to settle within 0.05 % of the supply after a
5 % duty step. The mirror-leg fault reran all 24 runs of the pump row, although that row fails
without the fault and so could catch nothing.

## Fix

- The fault now targets a project row on the charge_pump block bench (pump_current_match), which
  runs in 7 s a corner, passes without the fault (0.65 to 2.37 %) and fails with it (21.9 % at tt).
- The pump bench settles two cycles at its null estimate instead of three (15 % less CPU, nulls
  within 0.25 ps).
- The loop runs 80 reference cycles instead of 100.
- The duty bench uses KLU, which took 12 % less CPU at tt with the same band, control voltage,
  code and duty.

Tried and not kept: the duty bench with a 50 ps step limit instead of 25 ps took only 9 % less CPU,
and it moved the ring's frequency by 0.35 % and the tap error from 2 to 15 ps.

The second CI run after these cuts took 312 CPU minutes and 47 min 32 s. This machine was slower
during it: the same duty samples took 13 min each against 8 min in the first run, and a pump
bench alone took 55 s against 45 s earlier. The duty bench still takes 64 to 76 % of CI, and the
remaining cut must come from its search wait, which needs a faster averager or a wait taken from
its time constant.

## Duty bench search wait

We cut the duty bench's trim search from a fixed 1990 ns to the time the comparator needs to
decide as it would on a settled averager. The comparator, the bit order, the swap and the rule
are the logic's. Nothing in the circuit changed.

- The set-up runs use code 32, and the averager starts at t=0 from the mean of clk_out in the
  last control-voltage run, in place of mid supply.
- After each code change the run checks every 5 ns, from 20 ns on, the averager against its
  final value, which is the mean of clk_out over the last whole cycles. Decision A is clocked
  once both lie on the same side of ref_half by more than 5 mV, five times the comparator pair's
  designed sigma, or once the averager is within 0.03 % of the supply of its final value, and
  at 280 ns at the latest, which is the logic's own time. Decisions that disagree although the
  averager sat beyond 5 mV void the run.
- Decision B follows the swap by 40 ns as in the logic. The comparator is clocked for the two
  decisions only, and the final code runs on for 55 ns for the duty and tap windows.

Not changed: the 25 ps step limit and KLU. A 120 ns slice at code 50 at tt (seed 1) gave
807.09 MHz with 10 ps steps, 805.66 MHz with 25 ps and 804.42 MHz with 35 ps, so the present step
is already 0.18 % off the fine run in frequency, and a coarser one moves it further. The duty
moved by 0.10 % and 0.17 %. Resetting the run at each code with the averager preset was tried
too. The ring's start-up and the averager's ripple phase left the averager 6 to 8 mV off after
20 ns, which decays with the averager's 60 to 70 ns time constant, so it was not kept.

The averager settles slower than its design values suggest. After a step from code 32 to 16
at tt the last 50 ns intervals shrank the error by 0.44 each, a time constant of about 61 ns,
and at ss_hot about 70 ns. At the logic's 280 ns a 100 mV step at ss_hot still leaves 2.4 mV.

| Corner | CPU per sample before | CPU per sample after | duty_cycle before | duty_cycle after | tap_error after |
|---|---|---|---|---|---|
| tt | 379 s (2 samples alone), 8 to 13 min in CI | 97 to 128 s | 49.60 to 50.06 % | 49.61 to 50.06 % | 15.3 to 48.8 ps |
| ss_hot | 8 to 13 min in CI | 85 to 154 s | 49.42 to 49.74 % | 49.42 to 50.04 % | 25.9 to 92.1 ps |
| ff_cold | 8 to 13 min in CI | 133 to 168 s | 49.71 to 50.04 % | 49.73 to 50.04 % | 12.7 to 35.9 ps |

The 18 samples took 39.8 CPU minutes in all (2.2 a sample), measured from the user and system
time of each ngspice run of `signoff sim signoff/pll.toml duty --corner X -j 3`, run one corner
after another on the schematics while the machine carried other runs (load about 9 on 8
cores). The figures before come from the last CI run, except tt's 379 s, which comes from two
samples of the old bench run alone here. The old bench and the new one gave the same code, duty
and tap at tt for seed 1 (code 50, 49.96 % both, 40.6 and 39.7 ps) and seed 2 (code 14, 49.76
and 49.75 %, 44.1 ps both). The tap windows differ in length, so the tap moves by up to 1 ps.

Four samples (ss_hot 4 and 5, tt 4 and ff_cold 1) were also run with every A clocked at the
logic's 280 ns and B 40 ns after the swap, which took 307 to 369 s each. Each ended at the same
code as the fast search (44, 37, 33 and 45). Their tap errors differ by up to 1.8 ps, because
the final windows fall later in the run. With a 0.1 % tolerance the fast search had ended one
code higher on ss_hot sample 5, so the tolerance was set to 0.03 %. Sample 4 ends at code 44
(50.04 %), above the old bench's highest figure at ss_hot, because the old bench took B 75 ns
after the swap where the logic takes 40 ns (design note "Duty bench B decision after the
swap"). With B 75 ns after the swap the same sample ends at code 43 (49.66 %).

With the duty bench at about 40 CPU minutes in place of about 218, CI should come to about 110
CPU minutes. That is an estimate; no CI run has been made with it yet.

## Landing of the series-switch pump

The CI run of this landing on a clean clone took 200.5 CPU minutes (user and system time of
`.ci/run`) and 45 min 19 s on 8 cores: spec stage 1870 s, fault stage 830 s. The command benches
print their own CPU time:

| Bench | tt | ss_hot | ff_cold | Three corners | Cap |
|---|---|---|---|---|---|
| loop | 15.8 | 14.6 | 17.0 | 47.5 | 50 |
| model, with the noise runs | 5.8 | 5.4 | 7.1 | 18.3 | 22 with the noise bench |
| supply | 0.7 | 0.7 | 0.8 | 2.2 | |

The pump bench's 24 samples take about 2.2 CPU minutes each, about 53 against its 22 (note "Pump
bench run time and settling"). The fault stage reruns the model bench at three corners under the
filter-resistor fault, about 18 CPU minutes against 10 for all faults. The noise bench serves
`make noise` only and is not run in CI. At 200.5 CPU minutes a 2-core machine needs about 100
minutes of simulation, inside the 120 minutes but with little to spare, so the pump bench and the
fault stage must come down before the drawn pump's configuration adds its own runs.

The run that landed, with the pump bench's pair of skews 60 ps apart, took 194.4 CPU minutes and
40 min 53 s (spec stage 1793 s, fault stage 645 s), SIGNOFF OPEN.

## Filter-resistor fault on the block bench

The filter-resistor fault is now aimed at zero_resistor, a row of the loop_filter block bench at
tt (note "Filter-resistor fault on the loop filter bench"), so the fault stage no longer reruns the
model bench. That row needs one ngspice run at tt, which took 5.5 to 5.9 s of user time and
0.1 s of system time on the schematic with the fault applied, rerun alone twice from its run
folder `fault-tt`. Before, the fault took about 18 CPU minutes. Each run of the loop_filter bench
itself now takes 0.5 to 1 s more (5.7 to 6.0 s at tt against 5.0 to 5.2 s). No CI run has been
made with this change.

## The drawn pump in every bench

The first CI run with the drawn pump (Magic's netlist, 260 fingers) took 336 CPU minutes and
56 min 47 s, the pump bench about 100 CPU minutes in each configuration. With the fingers merged
into 97 transistors and KLU in every run of the pump deck (design note "Charge pump layout",
section Merged fingers), the run that landed took 210.5 CPU minutes and 35 min 0 s, SIGNOFF OPEN
in both configurations. CPU minutes by bench, from the run folders' first and last file times:

| Bench | Runs | CPU minutes | Cap |
|---|---|---|---|
| pump, signoff/pll.toml | 24 | 51.9 | 22 |
| pump, signoff/charge_pump.toml | 24 | 53.4 | 30 |
| loop | 3 | 40.2 | 50 |
| duty | 18 | 37.9 | 36 |
| model | 3 | 16.2 | 22 with noise |
| vco | 3 | 4.6 | 6 |
| supply, divider, charge_pump, loop_filter, logic | 18 | 5.5 | |

The fault stages took 30 s (signoff/pll.toml) and 2 s (signoff/charge_pump.toml, two layout
faults caught by LVS). The total is still over 200 CPU minutes, so a 2-core machine would need
about 105 minutes of wall time, inside the 120 but over the plan; the pump bench is the cause,
listed under ci_cpu_caps in the pending list.

## Logic repairs and the flow

The CI run with the logic repairs, the lock-time sweep and the OpenROAD flow took 231.0 CPU
minutes and 38 min 49 s, SIGNOFF OPEN in both configurations. Against the run before it, the flow
bench added 2.9 minutes of wall time (4.4 CPU minutes by the bench's own count of its children),
the logic bench 1.0 CPU minute (133 cases, 1.5 in all), and the model bench's lock-time sweep about
2.6 CPU minutes over the three corners (77 runs of pll_ctrl in Icarus). The fault stage of
signoff/pll.toml grew from 30 s to 92 s, because the lock-window fault reruns the larger logic
bench. The pump benches read 52.6 and 57.4 CPU minutes beside these runs, against 51.9 and 53.4.

## The pump bench once, the faults and the time-outs

The pump bench now runs once, in signoff/pll.toml on the extraction, and signoff/charge_pump.toml
judges the drawn pump on bench/pump_alone.sp, a DC run of a few seconds a sample. The fault stage
reruns the model bench at tt alone for the filter-resistor fault, the divider bench at three
corners for the retimer fault and the logic bench for the lock-window fault.

The CI run of this change on a clean clone with an empty HOME took 43 min 48 s of wall time and
222.7 CPU minutes (user and system time of `.ci/run`) on 8 cores, spec stage 2185 s and fault
stage 403 s in signoff/pll.toml, 16 s for all of signoff/charge_pump.toml. By bench, from the
command benches' own counts and otherwise from the run folders' first and last file times:

| Bench | Runs | CPU minutes | Cap | Longest run | Time-out |
|---|---|---|---|---|---|
| pump | 24 | 63.6 | 52 | 3.3 min | 10 min |
| loop | 3 | 57.0 | 45 | 20.8 min | 90 min |
| duty | 18 | 48.9 | 36 | 3.4 min | 10 min |
| model, with the noise runs and the lock-time sweep | 3 | 23.2 | 20 | 8.9 min | 90 min |
| faults (model at tt 6.7, logic 1.7, divider 0.5, two layout faults) | 5 | 9.0 | 10 | 6.7 min | as the bench |
| vco | 3 | 5.8 | 6 | 2.3 min | 7 min |
| flow | 1 | 5.2 | 5 | 3.5 min | 11 min |
| logic | 1 | 2.2 | 5 with the sweep | 2.2 min | 7 min |
| signoff/charge_pump.toml (DRC, LVS, extraction, pump_alone 24 runs) | 24 | about 1.5 | 5 | 4 s | 1 min |
| supply, divider, charge_pump, loop_filter | 17 | 5.8 | 6 | 0.9 min | 1 to 3 min |

The total is over the 190 CPU minutes that a 2-core machine needs to finish within its 120. The
benches that did not change took 20 to 30 % more CPU than in the last landing's run (loop 57.0
against 45.4 by its own count, duty 48.9 against 40.2, model 23.2 against 18.6). Contention
between the eight runs explains little of it: two pump samples at ss_hot run one after the other
on the idle machine took 263.6 s with `signoff sim`, about 130 s each, against 126 to 160 s in CI
with the 12 s of the kit's `.lib` call included. This host is slower per thread than the last
one. At the last run's speed the same work would be about 180 CPU minutes. The pump, duty and
loop benches stay over their caps, and the pump's redesign and the duty bench's rework must take
them under.

Each bench's time-out is about three times its longest run in this CI run, with at least 90
minutes for the loop and model benches and one minute for the shortest decks, so that a host
twice as slow meets CI's own limit before a bench's.

## The matched-window pump

Two CI runs of the matched-window pump (design note "Charge pump with matched windows and mirrors")
were made on clean clones, one commit apart, with the same circuits and figures. The first took 47
min 38 s and 249.4 CPU minutes, and ended SIGNOFF FAIL only on two stale pending rows. The second,
which was green, took 48 min 60 s and 262.8 CPU minutes on 8 cores, with the spec stage 2448 s and
the fault stage 448 s in signoff/pll.toml. By bench, from the loop's own count and otherwise from
the run folders' first and last file times (first run, then second):

| Bench | Runs | CPU minutes | Cap | Longest run |
|---|---|---|---|---|
| pump | 24 | 72.9, 79.1 | 52 | 4.2 min |
| loop | 3 | 68.6, 65.3 | 45 | 23.7 min |
| duty | 18 | 48.6, 54.4 | 36 | 3.9 min |
| model | 3 | 24.7, 27.8 | 20 | 10.7 min |
| faults | 5 | not counted; 416 and 448 s of wall time | 10 | as the bench |
| vco | 3 | 6.4, 6.3 | 6 | 2.4 min |
| flow | 1 | 3.7, 4.2 | 5 | 4.2 min |
| logic | 1 | 2.4, 2.4 | 5 | 2.4 min |
| supply, divider, charge_pump, loop_filter | 25 | 9.1, 10.0 | 6 | 1.2 min |

The two runs of the same work differ by 5 % in all and by up to 12 % in one bench (duty, which did
not change), so the host's speed moves each figure by about that much. Against the last landing's
run the pump bench grew by 9 to 16 CPU minutes: each sample runs one more transient, at zero skew,
for the switch windows, and its searches took more steps on the new pump. The loop bench grew by
8 to 12: at tt and ss_hot its error drifted for longer after the step, and both runs went to the
160-cycle cap (at ff_cold it settled at cycle 128). The block benches grew because the charge_pump
bench's three current-match rows now run 8 samples. The time-outs still hold at least twice each
bench's longest run (the pump's 10 minutes against 4.2). The total stays in pending row ci_cpu_caps.
