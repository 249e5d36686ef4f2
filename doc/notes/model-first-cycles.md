# First cycles of the model comparison

## Design

The model's pump can take the net charge of one reference cycle against the error at the PFD's
inputs as a table measured by a pump run (`charge_table` in the parameters, read by `PumpCharge`).
Each pulse then runs at the current of a long pulse on its own side, which is the slope of the
table's end segment on that side. At the pulse's end the rest of the table's charge for that
cycle's error is put down on C2. The table carries the pump's null, so no separate offset packet is
added. Between points the charge is linear, past the ends it follows the end segments, and another
icp code scales it by the ratio of the DC currents. Without a table the model keeps its single gain
and offset. The small-signal figures (bandwidth, phase margin, jitter) still use the gain at the
null. Charge that drains into the output after a pulse, such as a tail from a node behind the
output devices, is counted in the table's cycle and put down at the pulse's end, which holds while
the tail is short against the reference period.

## What failed

model_error_pct read 31.3 % at tt, 26.2 % at ss_hot and 22.3 % at ff_cold in the CI run (note
"Model against transistors"). At tt the transistors' first correction after the step was 11.9 ps
against the model's 24.7 ps.

## Cause

No lag between the pump and the ring was found. Four things add up instead:

- The step came at the first feedback edge, about 10 ns after the ring's start kick, while the
  ring's period still crept (finding 30 of the design review). Started at the null with the step at
  reference edge 8, about 90 ns after the kick, the same loop's first correction at tt is 19.2 to
  20.5 ps instead of 11.9 ps.
- The vctrl search of the loop bench counts the ring 30 to 60 ns after its kick. At ss_hot the
  period still creeps there, and the ring settles 0.037 % faster than it was counted, so the loop
  starts with a frequency step of 3.7 ps a cycle that the model does not see. At tt the ring
  settles within 0.003 % and at ff_cold within 0.01 %.
- The pump's charge is not one current times the error. Near the null the slope is the gain at the
  null, while a long pulse runs at its own side's current, and at tt the down side of a long pulse
  is about 15 % stronger than the up side and 20 % stronger than the gain at the null. A 500 ps
  step and the small errors of its tail cannot both follow one gain.
- The model bench reads the gain and null from pump runs with a 50 ps maximum time step. The charge
  near the null then moves in steps of up to 0.7 fC, and at tt it read 25.2 uA and +20.3 ps where a
  10 ps step gives 31.6 uA and +15.7 ps.

## Runs

Every run below is of the schematic, with the cells of commit db737b1, through scratch scripts that
reuse the loop bench's own decks (core_deck, with a scratch copy of pll_core that has a 0 V source
at the pump's output) and bench/model.py's own block runs, outside signoff.

The closed loop was started at the null, with the reference stepped 500 ps early at edge 8, once
with the step and once without. The difference of the two runs holds the step's answer alone, and
each block was set against the model driven by the block's own measured input (tt, first cycles
after the step):

| Block | In the loop | Model from the measured input |
|---|---|---|
| pump, first cycle (error 499.6 ps) | 18.25 fC | 19.81 fC at the model bench's earlier 39.65 uA |
| filter, vctrl mid-way through cycles 1 and 3 | -1.212 and -2.235 mV | -1.219 and -2.239 mV |
| ring, edge shift after cycles 1 and 3 | -21.69 and -100.58 ps | -21.10 and -99.79 ps |

The filter, and the ring with its replica bias, follow the model within 1 to 4 % at tt and at
ss_hot. The pump's current rises and falls over about 300 ps each, so a 500 ps pulse has no
plateau, and over the first six cycles its charge is 36.2 to 36.7 uA times the error.

The charge against error comes from the model bench's pump deck (PFD, pump, bias and filter wired as
in pll_core, the feedback through the divider's last stage) at the loop's preset vctrl, with two
cycles at each error and the second one read. At tt (vctrl 0.823 V, 10 ps maximum step):

| Error (ps) | -299 | -99 | -30 | 0.6 | 15.7 | 30.6 | 60.6 | 100.6 | 300.7 | 500.6 | 600.6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | 10.10 | 3.53 | 1.35 | 0.47 | 0.00 | -0.48 | -1.52 | -2.91 | -10.23 | -17.76 | -21.54 |

With a 20 ps step the same points move by under 0.07 fC, and with 50 ps by up to 0.7 fC. The first
two cycles after the operating point read 1 to 3 % low. The nulls are about +20 ps at ss_hot and
-24 ps at ff_cold, and the slope of a long down pulse is 29.5 uA at ss_hot and 47.6 uA at ff_cold.

The ring's frequency against time came from the whole core opened after the pump, held at the
preset vctrl, counted in 10 ns windows for 200 to 300 ns after the kick.

## Fix

- The model takes a measured charge table, as above.
- The loop bench starts the loop at the null and steps the reference early at edge 8, and the model
  starts from the transistors' state at that edge.
- The loop bench's vctrl search lets the ring run 64 periods (80 ns) before it counts.
- The model bench's pump runs move to a 20 ps maximum step, as the loop's. One run around the null
  gives the table, from two warm-up cycles at the null and two cycles at each of twelve errors from
  -300 to +700 ps around it, and the null and the gain at the null come from its points at -20 and
  +20 ps. The separate four-cycle null run read its first pair in the pump's second cycle, which
  is not yet warm.

These changes are now in the benches, with the pump of series steering switches: the loop bench
starts at the null and steps at edge 8, its search counts after 64 periods, and its block runs
measure the charge table with the pump bench's circuit at a 20 ps step (note "Pump figures of the
model, from the pump bench's circuit"). The bench's own figures are in the note "Model against
transistors". With the earlier pump, a run of the model bench's pump figures at tt (vctrl 0.820 V)
gave 31.6 uA and +13.9 ps at the null, against 25.2 uA and +20.3 ps before.

## Results

model_error_pct over the first 50 cycles after the step at edge 8, computed in Python from the
transistor runs' errors and the model with bench/model.py's block-run parameters at the same
corner, with and without the table measured at a 10 ps step:

| Corner | Transistor run | Without table | With table | With table, lock point from the longer search |
|---|---|---|---|---|
| tt | patched loop bench, 268 cycles | 31.7 % | 4.3 % | |
| ss_hot | scratch step run, 60 cycles | 26.6 % | 12.0 % | 6.7 % |
| ff_cold | scratch step run, 60 cycles | 22.8 % | 7.6 % | |

The first corrections, transistors against the model with the table, are 19.2 against 19.5 ps at
tt, 15.5 against 12.2 ps at ss_hot and 31.5 against 29.9 ps at ff_cold. The ss_hot run started from
the preset that the 24-period count gave. The patched search, counting after 64 periods, moved that
preset by 0.149 mV (800.048 MHz, 368 s of CPU), and the last column moves the model's lock point by
the same amount, which stands for a transistor run that starts on frequency. The ring's settled
offset of 0.037 % is 0.18 mV and reads 6.1 %. The transistors'
corrections carry a ripple of about 1 ps at the comparator clock's eight cycles, which sets most of
the rest.

The trial of the patched loop bench at tt timed out in signoff at its 45 minutes with the machine
shared, after 268 cycles, so its figure is not the bench's own print. The step read 499.4 ps.
