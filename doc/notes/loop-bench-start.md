# Starting the closed loop from preset codes

## What failed

Three things kept the first transistor loop runs from showing a clean phase step:

- fb_clk rose 44 ps after the start, because the divider came out of its operating point in an
  arbitrary state. The PFD was then set by a feedback edge before the first reference edge, and
  the first comparison was lost.
- The PFD's evaluated nodes float at DC, so the operating point could leave dn asserted. The pump
  then charged vctrl by 20 mV before the first reference edge.
- vctrl was preset from a run of the ring with light loads and then corrected from the first
  cycles of a full free run, where the ring's period still creeps while its amplitude settles.
  The loop started up to 0.17 % off frequency, and with the planned filter that alone leaves a
  phase error of 200 ps or more for over a microsecond.

## Fix

- Every divider stage is preset high by .ic, so fb_clk first rises on the eighth ring cycle, and
  the free run times that edge. The reference then starts so that its first edge leads it by
  the 500 ps step.
- The PFD's evaluated nodes are preset to the idle state by .ic.
- The ring's frequency is searched with the loop's own loads on its converters (both DCCs, the
  divider and the output buffers), measured 30 to 60 ns after start, once the ring has settled
  (see the note on band capacitor drift).

## Run length and band runs

The first runs lasted 60 reference cycles (0.6 us). At tt the error had then reached -60 ps and
still moved by about 1 ps every ten cycles, because the closed loop keeps a slow pole near the
filter's zero (R times C1 is 1.6 us) that carries about 20 ps of the step's response at 0.6 us. A
continuous model of the loop with the ring's 2.0 per volt gives the same tail, 20 ps at 0.6 us and
15 ps at 1 us. At ss_hot the ring runs for each band at vhold lasted a fixed 40 ns, too short for
the slowest bands there.

- The loop then ran for 80 reference cycles and printed the error of the last cycle and its drift
  over the last ten (final_error_ps, drift_ps), so the figure showed how far the tail had gone.
  A first version ran 100 cycles, which CI's CPU budget could not carry (see the note on it).
- Each ring run lasted 25 periods of the slowest frequency that the run could give, guessed from
  the band before it and the largest band step, and the frequency was counted over its last 8
  periods.
- Bands were run from the fastest down and the scan stopped at the first band below 800 MHz, so
  only the two bands that bracket the target were compared.

The notes "Settling of the loop bench" and "Band and preset of the loop bench" describe how the
bench now sizes its runs, ends the loop and keeps its band.

In the CI run of `signoff run signoff/pll.toml` the loop at tt ends 26.3 ps early with a drift of
+2.3 ps over its last ten cycles (lock_typical 28.4 ps), and the whole bench took 13.9 CPU minutes,
11.5 of them in the closed loop (schematic). With 100 cycles the same run ended 23.3 ps early.
