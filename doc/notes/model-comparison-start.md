# Starting the model from the transistors' state

## Design

After the transistor loop has run, the loop bench takes the model's parameters from the block runs
at the corner and steps the model's sampled loop for 50 reference cycles from the state that the
transistors had at their first reference edge after the phase step: the error, vctrl and the node
between the filter's R and C1. model_error_pct is the largest difference between the two sequences
of per-cycle corrections (e[k] minus e[k+1]), as a percentage of the transistors' largest
correction. A model with its loop gain 1.5 times too high reads 50 % on a first-order loop and
45 to 60 % on a type-2 one (tests of the comparison). One 1.5 times too low reads about 33 %,
because the difference is scaled by the transistors' corrections.

## What failed

A trial comparison used a stand-in model with the rough parameter file of the first landing for tt
(tuning curves from that landing's vco bench) and the errors of a 60-cycle transistor run at tt. Started
at the measured vctrl of 0.823 V, it read 263 %. The file's band 1 gives 790.4 MHz there, 1.2 %
slow, so the model's feedback slipped by about 120 ps a cycle and its error rose from 433 to 866 ps
while the transistors' fell to -20 ps.

## Cause

A tuning curve taken from other runs than the loop's own does not give exactly 800 MHz at the
voltage where the transistor loop does. An offset of 1 % is a frequency step far larger than the
phase step, and it swamps the comparison of the loop's response.

## Fix

The model starts the same distance from its own lock point as the transistors started from
theirs. The bench finds the vctrl where the model's curve of the kept band gives 800 MHz, and
shifts the measured vctrl and inner-node voltage by its difference from the transistors' preset
(printed as model_lock_shift_mv). With the same stand-in the comparison then read 19.7 %, and the
rest came mostly from the file's pump offset of -30 ps, against about -20 ps in the transistor run.

## Trial with measured parameters

The same comparison was computed in Python, with no new simulation, from the errors of the three
runs in the results of the note "Settling of the loop bench", the parameter files that the model's
block runs gave at each corner, and the model's own stepper. The model's band rule keeps the same
band as the bench at every corner.

| Corner | Model lock point against the preset | model_error_pct, started from its own lock point | model_error_pct, started at the measured vctrl |
|---|---|---|---|
| tt | -4.0 mV | 23.5 % | 141.6 % |
| ss_hot | -3.2 mV | 14.3 % | 118.3 % |
| ff_cold | -2.2 mV | 11.2 % | 82.0 % |

At tt the largest difference is the first correction. The transistors correct 13 ps in the first
cycle and up to 50 ps in the next ones, while the model corrects 25 ps at once, so the model
carries less lag between a pump pulse and the ring's answer than the transistors do. At ss_hot
the first corrections are 10 and 17 ps.
