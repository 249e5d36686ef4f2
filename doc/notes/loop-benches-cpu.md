# CPU of the model, noise and loop benches

## Caps

For the whole of CI over tt, ss_hot and ff_cold the plan allows 50 CPU minutes for the loop bench,
22 for the model and noise benches together, and 10 for the faults. The filter-resistor fault
reruns the model bench at the three corners, so the model bench must stay near 3 minutes a corner.

## Cuts

| Bench | Cut | Saving at tt | What moved |
|---|---|---|---|
| model | A band that the band rule never keeps for 50 to 100 MHz gets the hold preset and the range's ends (0.5 and 1.3 V) alone; the kept bands keep all six points | 49 ring runs to 30 at tt (37 at ff_cold, which keeps four bands) | the sweep's figures by under 0.2 %, from the runs' other first guesses (ring points within 0.4 %) |
| model | Pump runs at a 20 ps maximum step, as the whole loop's | costs 5 s | the gain at the null 58.7 to 56.3 uA and the delay 553 to 494 ps at tt, so the highest ratio 0.0614 to 0.0585 |
| noise | 20 kicks across the ring's cycle instead of 32 | 33 % of the kicked run's kicks | isf_rms_ps_per_fc 2.758 to 2.738, jitter_rms_ps 8.702 to 8.699 |
| noise | Steady-current runs and the kicked ring's free part settle 20 cycles instead of 40 | 20 cycles of each of three runs | isf_mean_ps_per_fc 0.2156 to 0.2130 (1.2 %) |
| noise | The kept band measured at 0.7, 0.9 and 1.0 V and the preset, not at 0.5 and 1.3 V | 2 ring runs | lock point and gain unchanged (0.8197 V, 1.6035 GHz/V at tt); with the cut above, jitter_rms_ps 8.699 to 8.749 |
| loop | Block runs for the model at the kept band and lock voltage alone (three ring points) instead of the whole tuning | about 6 minutes | nothing that the comparison reads |
| loop | Closed loop capped at 160 reference cycles instead of 300 | 18 cycles at tt and 28 at ss_hot, at 4.4 to 4.9 s each | phase_error_ps 8.53 to 8.31 ps at tt and 10.18 to 9.21 ps at ss_hot, where the error still climbs 0.6 ps in ten cycles (note "Model against transistors") |

The vctrl search now counts after 64 ring periods instead of 24, which costs about 40 s a corner
(note "First cycles of the model comparison").

## CPU by run

User and system time of `signoff sim signoff/pll.toml BENCH --corner CORNER --samples 0 -j 1`,
schematic, with up to four of these runs and two other workers' runs on the eight cores. Run
folders are named in parentheses.

| Bench | tt | ss_hot | ff_cold | Three corners | Cap |
|---|---|---|---|---|---|
| model before the cuts (base_model_tt) | 4.33 | | | | |
| model (model1_*) | 3.23 | 2.79 | 4.54 | 10.6 | |
| noise before the cuts (noise1_tt) | 5.86 | | | | |
| noise (noise3_*) | 4.71 | 4.83 | 5.80 | 15.3 | |
| model and noise | 7.94 | 7.62 | 10.34 | 25.9 | 22 |
| loop, cap 200 cycles (loop1_*) | 18.57 | 17.09 | 18.61 | 54.3 | 50 |
| loop, cap 160 cycles (loop2_tt, loop2_ss_hot, loop1_ff_cold) | 19.09 | 17.75 | 18.61 | 55.4 | 50 |

The load moves these figures by 10 to 20 %. The same loop run at tt took 18.57 minutes for 178
cycles (loop1_tt) and 19.09 minutes for 160 (loop2_tt), at 4.4 and 4.9 s a cycle, and the same
model run at tt read 3.23 and 3.30 minutes (model1_tt, and a trial with fewer ring periods
counted that saved nothing and was not kept).

Of a loop run at tt (loop2_tt) the closed loop took 789 s for 160 cycles, the model's block runs
151 s, the vctrl search 109 s, the band scan 76 s and the free run 15 s. The closed loop needs about
120 cycles after the step before the error settles near the null, at the zero of R and C1.

## What is left over the caps

- Model and noise take about 26 minutes against 22. The ring runs of the model bench (129 to 214 s
  a corner, more where the rule keeps four bands) and the noise bench's kicked ring (83 to 106 s),
  steady-current pair (about 50 s) and pump runs at a 20 ps step (about 40 s in each bench) are
  what is left. Fewer tuning points moved the model's bandwidth by 3 to 5 % in a trial on the
  run's own points (0.5 or 1.3 V left out of the kept bands), and a shorter count of ring periods
  saved no CPU and moved the lock time by a window (18.97 to 17.59 us), so neither was kept.
- The model bench takes 2.8 to 4.5 minutes a corner, so the filter-resistor fault takes about
  11 minutes at three corners against 10.
- The loop takes about 55 minutes against 50. Its closed loop is about 70 % of it, and it must
  run about 150 cycles after the step for the error to settle near the null. A cap under 160 would
  read an error still climbing by more than 1 ps in ten cycles.
