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

Not found yet. The transistors' first correction is about half the model's, and the two sequences
agree from the fifth cycle on, so the transistors answer the step later than the model does. We
ruled out two candidates:

- The ring follows a 10 mV step of vctrl within one of its own cycles (a transient of the ring with
  its loads at band 1, tt), so the replica-bias pole of 107 MHz in the model is not too fast.
- The pump's current at the null and in a long pulse (38 to 40 uA) matches the model's.

In the model alone (no new simulation), a replica pole three times lower reads 14.6 % and 2 ns more
delay 17.9 %, so a lag of a few nanoseconds between the pump pulse and the ring's answer would
account for it. It must be found in a block run, not fitted to the loop.

## Fix

None yet. The row stays in the pending list with these figures.
