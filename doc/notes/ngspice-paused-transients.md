# Pausing an ngspice transient

## Design

The loop bench runs ngspice in pipe mode (`ngspice -p deck.sp`) and drives it from Python. Each
step sets a breakpoint with `stop when time > T`, runs or resumes the transient to it, and writes
the vectors with `wrdata`. The transient then goes on from its own state, so a run can be lengthened
by a count of periods, or ended once the loop has settled, without repeating any work. The decks
`.save` only the vectors that are read, so each look at the waveform stays short.

## What failed

- The first pause of most runs made ngspice 45 print `doAnalyses: Too many iterations without
  convergence`, where later pauses print `doAnalyses: pause requested`. The bench's log check took it
  for a failed run and stopped at the first band.
- The first closed loop at tt that did run stopped with "the transient ended at 6.04888e-07 s,
  before 6.04888e-07 s". `wrdata` prints nine significant digits, so the last time point read back
  lies a hair before the breakpoint that it passed.
- Two closed loops (tt and ss_hot) then ended with `Timestep too small` on an internal node of a
  C1 varactor, exactly at their first pause. That pause lay half a reference period after a
  reference edge, which is where the reference source's falling edge starts, so the pause fell on
  a corner of a source. The same ss_hot deck ran through that time without pauses, and with a first
  pause at 100 ns it also paused cleanly at the same corner.

## Cause and fix

- The iteration-limit message is stale. ngspice keeps the text of the last Newton failure, which
  the time-step control had already recovered from, and prints it in place of the pause. A ring
  run of the whole core at tt, paused at 10, 20 and 30 ns and resumed, gave rising edges within
  0.13 ps of the same run unbroken. We now drop the one `doAnalyses:` line that follows a
  `condition met: stop` line, keep every other error, and check after each pause that the written
  data reach the breakpoint.
- The check of the time reached allows one part in 10^7.
- We did not find why a first pause on a source corner can fail, so the bench avoids both
  conditions. The comparator clock now keeps the reference's phase, so every source corner falls
  on the reference's grid. The loop pauses three quarters of a period after a reference edge,
  2.4 ns from the nearest corner, and the first pause comes before the reference starts.
