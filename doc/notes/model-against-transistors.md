# Model against transistors

## What failed

The loop bench compares the model's per-cycle corrections after the 500 ps step with the
transistors' over the first 50 reference cycles. The first run with the model's measured parameters
(`signoff sim signoff/pll.toml loop --corner tt,ss_hot,ff_cold`, schematic, pump after attempt 16,
filter on vdd) read model_error_pct of 31.3 % at tt, 26.2 % at ss_hot and 22.3 % at ff_cold,
against 20 %. The lock rows were met in the same run.

At tt the corrections were, in ps:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| transistors | 11.9 | 30.5 | 42.2 | 45.5 | 46.1 | 43.2 |
| model | 24.7 | 39.8 | 47.0 | 49.2 | 48.1 | 45.1 |

## Cause

No lag between the pump and the ring was missing. The note "First cycles of the model comparison"
found four causes: the step came while the ring still crept from its start-up kick, the vctrl
search counted the ring during that creep, the model's pump used one gain for a 500 ps pulse and for
the small errors after it, and the pump runs of the model bench used a 50 ps maximum step.

## Fix

- The loop starts at the pump's null. The bench takes its block runs first (measure_at_lock in
  bench/parameters.py, at the band and vctrl of its own search), and the reference's first edge
  comes the null before the free run's first feedback edge.
- The reference steps 500 ps early at edge 8 (STEP_EDGE), about 80 ns after the ring's kick, and
  the comparison covers the 50 cycles from that edge.
- The model starts from the error, vctrl and the filter's inner node at edge 8.
- The vctrl search counts the ring after 64 periods (80 ns) from its kick.
- The model follows the pump's charge against error, a table that the block runs measure at a 20 ps
  maximum step with the pump bench's circuit (note "Pump figures of the model, from the pump
  bench's circuit").
- The block runs measure the kept band about the lock voltage alone (three points, 50 mV apart),
  since the comparison needs only the gain there.

## Results

`signoff sim signoff/pll.toml loop --corner CORNER --samples 0 -j 1` (schematic, model from the
same bench's block runs, pump of series steering switches, MIM filter). The closed loop stopped at
the settling rule or at its cap.

| Corner | Run folder | Band | Null, block runs | model_error_pct | First correction, transistors / model | Phase error | Cycles | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | loop2_tt | 1 | 10.6 ps | 3.32 % | 61.3 / 60.7 ps | 8.31 ps | 160 | 19.1 min |
| ss_hot | loop2_ss_hot | 0 | 7.7 ps | 3.78 % | 46.5 / 46.4 ps | 9.21 ps | 160 | 17.7 min |
| ff_cold | loop1_ff_cold | 2 | 1.6 ps | 4.49 % | 79.5 / 80.1 ps | 3.41 ps | 148 | 18.6 min |

The ff_cold run had a cap of 200 cycles and settled at 148, so the cap of 160 would not have moved
it. Power at tt reads 5.94 mW.

At tt the first ten corrections are 61.3, 87.5, 88.6, 78.8, 62.2, 50.8, 35.1, 24.7, 18.2 and 13.6 ps on
the transistors and 60.7, 87.4, 87.1, 75.8, 61.7, 48.0, 36.3, 26.8, 19.4 and 13.2 ps in the model.
The row is met at every corner run. Before the step the error still moves while the ring settles
from its kick (11.2 to 18.7 ps and back to 9.6 ps at tt, 7.7 to 33.0 ps and back to 22.6 ps at
ss_hot), which the model does not see, and it starts from the state at the step.

After the step the error undershoots to -32 ps at tt, -33 ps at ss_hot and -44 ps at ff_cold,
about 15 cycles after the step, and climbs back to the null at the zero of R and C1 (0.33 MHz). With
a cap of 200 cycles (loop1_tt,
loop1_ss_hot) the settling rule stopped at 178 cycles at tt with 8.53 ps and at 188 cycles at
ss_hot with 10.18 ps. The cap of 160 cycles reads 8.31 and 9.21 ps, with a trend of 0.44 and
0.64 ps over ten cycles still in the print, so at ss_hot the figure stands about 1 ps under the
value that the error settles to. The lock rows allow 50 ps.
