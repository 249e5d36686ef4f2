# The loop target's silent run

## What failed

`make loop`, the README's main command, was tried on a clean clone as a new user would. It ran for
about 20 minutes with nothing on the terminal and then ended in `make: *** Error 1`, and the lock
plot was never copied to `doc/img/lock_transient.png`.

## Cause

- `signoff sim` writes a command bench's output to the run's `command.log` and prints the figures
  and rows only when every run has ended.
- Its exit status is non-zero both when a run fails and when a row misses. The loop bench missed
  model_agreement, so make stopped before the copy.

## Fix

- The loop, model and noise benches write progress lines to `progress.log` in their run folder,
  and to stderr, which lands in `command.log`. The loop bench writes the hold voltage, each band's
  count at it, each run of the loop opened after the pump, and the reference cycles and phase error
  at every look at the closed loop. Each bench ends its log with the line `finished`.
- `make loop` and `make noise` follow that log with `tail -F` while signoff runs, then print what
  `signoff sim` printed (the rows, met or not) and copy the plot when the bench drew one.
- The targets fail only when the log has no `finished` line, that is when the bench stopped or
  signoff could not start it. Rows are judged by signoff alone, and `make test` stays the judge.

We did not parse signoff's summary lines to tell a failed run from a missed row, because that
would make the Makefile a second judge of what signoff prints.
