# Model bench split

## What failed

The filter-resistor fault fails phase_margin, a row of the model bench, so CI reran the whole model
bench at three corners with the fault applied. That bench also ran the noise runs and the jitter,
which no fault row needs, and the fault stage took 15 minutes of wall time.

## Fix

The loop's parameters and the noise now come from two command benches, and their shared code from
two modules that neither bench owns:

| File | Contents |
|---|---|
| `bench/spice.py` | the corner from signoff's environment, the ngspice runner, kit buffers, logic levels, codes, the ring with its loads, shared constants (reference edge, duty code, pump code 3) |
| `bench/parameters.py` | the block runs that give the loop model its parameters: hold, ring tuning, filter, replica pole, pump |
| `bench/model.py` | bench `model`: parameters, bandwidth and phase margin over 50 to 100 MHz, spur, lock time |
| `bench/noise.py` | bench `noise`: parameters, noise runs, jitter by source and the phase noise plot |

The loop bench imports the parameter runs for its model comparison, and no bench script imports
another. Benches share no results, so the noise bench measures the loop's parameters again.

The figures did not move. The model bench before the split and the two benches after it were run
at tt (`signoff sim signoff/pll.toml model --corner tt --samples 0 -j 1`, then the same with
`model noise`, schematic, pump code 1), and all 27 figures that the old bench printed came out
identical to the last digit, for example phase_margin_min_deg 75.6844, lock_time_us 18.97 and
jitter_rms_ps 17.9799.

## CPU time at tt

| Bench | Ring tuning | Noise runs | Rest | Total |
|---|---|---|---|---|
| model before the split | 397 s | 564 s | 34 s | 16.6 min |
| model after | 464 s | | 36 s | 8.3 min |
| noise after | 375 s | 585 s | 28 s | 16.5 min |

The times are the benches' own figures from the runs above, on a machine that carried other runs.
The ring tuning is 49 transients of the ring with its loads (eight bands at six control voltages
and a first run), and the same runs gave 375 s and 464 s, so the load moves these times by about
20 %. Of the noise runs, the kicked ring takes 317 s, the steady-current pair 148 s and the free
ring 78 s.

The split does not meet the CPU caps of the plan. The fault stage reruns the model bench at three
corners, about 25 CPU minutes against 10. The model and noise benches together take about 25 CPU
minutes at tt alone, against 22 for all three corners. Both caps need the ring tuning and the
kicked ring to be cut, and either cut moves the figures, so neither was made here. Both were made
later, with what they moved, in the note "CPU of the model, noise and loop benches".

## Pump code 3

The shared module sets the pump code to 3 (60 uA) for every bench of the loop. The two benches and
the loop bench were then run once at tt on the schematic (`signoff sim signoff/pll.toml model noise
--corner tt --samples 0 -j 1`, then `make loop`):

| Figure | Code 1 | Code 3 | Source |
|---|---|---|---|
| bandwidth_min_mhz | 0.854 | 1.176 | model |
| bandwidth_ratio_max | 0.0195 | 0.0278 | model |
| phase_margin_min_deg | 75.7 | 73.5 | model |
| ref_spur_rejection_db | 82.1 | 78.6 | model |
| lock_time_us | 18.97 | 18.97 | model with pll_ctrl in Icarus |
| jitter_rms_ps | 17.98 | 14.52 | model estimate from schematic noise runs |
| ring_flicker_share | 0.749 | 0.705 | model estimate |
| phase_error_ps, last ten of 200 cycles | | 31.6 | schematic |
| model_error_pct | | 32.2 | model against schematic |
| power_mw | | 5.95 | schematic |

The lock time does not move, because the logic's register resets the pump code to 1 and the lock
time run takes its code from the logic. The code 1 column comes from the runs of the split above;
the loop was not run at code 1 here. At code 3 the loop ended 31 ps early after 200 cycles and still
drifted by 0.4 ps over the last ten. At tt the model bench took 8.4 CPU minutes, the noise bench
19.0 (674 s of noise runs) and the loop bench 39.9 (27.8 in the closed loop, 8 in the model's block
runs).

## Jitter back in the model bench

The first CI run after the split failed on the specification's jitter row, which reads
model.jitter_rms_ps. A row whose figure is not printed fails as not measured, and the pending list
cannot hold it open, so the split broke CI rather than moving the row. The noise runs now live in
`bench/noise_runs.py`, which both benches import. The model bench runs them at the lock point of the
band rule and prints jitter_rms_ps with its breakdown by source, and the noise bench keeps its own
lock point and the phase noise plot for `make noise`. No row reads the noise bench, so CI does not
run it. The filter-resistor fault again reruns the noise runs, about 5 CPU minutes a corner.
