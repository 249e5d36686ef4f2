Design review
=============

The plan was handed to reviewers who had no part in it, with only the statement of work and the plan.
They worked concrete cases through it by hand (headroom, range, stability and start-up at the worst
corner, the logic's sequences, CPU time) and reported only faults that they could show. Nothing was
simulated in the review itself. The plan was fixed before design work started, and a second reading
of the plan and the statement of work added cases 9 to 11 later. A review of the first landed design,
with its CI run and two longer runs of its benches, gave findings 12 to 27. Those that the closed loop
at typical depends on (12, 13, 19, 20, 25 and 26) are entered below. The others (14 to 18, 21 to 24
and 27) are not entered yet.

The table keeps each finding with the run that covers it now. "Not built yet" means the covering
part does not exist, and the finding stands in ``signoff/pending`` until it does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lock detector sampled fb_clk on the falling reference edge. The /8 output has a 50 %
       duty cycle, so in lock it falls exactly when the reference does, and lock flickers with the
       sign of the static error.
     - blocks lock
     - The divider retimes fb_clk on the falling edge of its /4 stage to make fb_quad, a quarter
       reference period late. lock_detect expects fb_quad low at every rising reference edge, counts
       of 64 +/- 1, and two missed windows in a row before loss of lock.
     - Divider bench: fb_quad lags fb_clk by 25 % of its period at every corner and input
       frequency (rows divider_range, divider_fast_hot). The lock detector and its cocotb cases
       are not built yet.
   * - 2
     - A band search with vctrl held at 0.9 V ends on an end band at ss_hot and ff_cold and raises
       cal_fail, because every band's frequency at the hold voltage was off plan.
     - blocks lock
     - Bands are planned at vhold = 0.8 V, the fastest band above 840 MHz at ss_hot and the slowest
       below 380 MHz at ff_cold. A fourth count on the chosen band decides cal_fail.
     - The vco bench prints each band's frequency at vhold at every corner. The band search,
       the lock_time row and the out-of-range cocotb case are not built yet.
   * - 3
     - Idle leakage of the pump's up output device at vctrl 1.3 V and ss_hot gives 60 to 170 ps of
       static error when the steering node sits below vctrl.
     - static phase error
     - The dump path ends on a node that a unity-gain follower holds at vctrl, so the idle output
       devices have no voltage across them. Pump current raised to 40 uA.
     - Pump bench at vctrl 0.5 to 1.3 V at every corner with eight mismatch samples; the net
       charge over a whole reference cycle includes the idle current.
   * - 4
     - Bandwidth taken as the crossover frequency let the closed-loop -3 dB bandwidth reach 0.08 of
       the reference and the phase margin fall to 49 degrees once every lag was counted.
     - loop rows
     - The model reports the closed-loop -3 dB bandwidth. The pump current comes from a bias that
       makes Icp times R a ratio, so the crossover follows the reference. Filter 1.3 kOhm, 0.5 nF,
       15 pF.
     - The bias sets Icp from a fraction of vdd across the filter's poly. The model rows are not
       built yet.
   * - 5
     - At 5 to 15 uA the steering node slews slower than the reset pulse, which gives a dead zone
       and up to 200 ps of static error from charge imbalance.
     - static phase error
     - Pump current 30 to 60 uA, reset pulse at least twice the steering-node slew at the slowest
       corner, a budget line for charge imbalance, and the pump gain printed at the null.
     - Pump bench: pump_gain_ua at the null at every corner under mismatch.
   * - 6
     - At 5 uA the filter resistor alone gives 4.4 to 5.9 ps of jitter, 9.2 ps in all at ss_hot.
     - jitter margin
     - At 40 uA the resistor gives 1.8 ps at 125 C. Jitter budget by source, root sum 7.4 ps.
     - Not built yet (the model's jitter by source).
   * - 7
     - A single-pole duty averager cannot settle within one decision and reject the 800 MHz ripple
       at once, and one swap per bit does not cancel offset.
     - duty margin
     - Two RC sections of about 20 ns, vdd/2 from matched kit resistors, each bit a swapped pair
       of decisions at least three comparator clocks after the code changes, duty_fail at 0 or 63.
     - Duty bench, first cut, at every corner with six mismatch samples. The duty_fail cocotb case
       is not built yet.
   * - 8
     - With the planned clock loads the CI runs took 260 to 330 CPU minutes.
     - CI time
     - One clkbuf_16 and 50 fF per output, the averager preset by .ic, and a loop run from the band
       and vctrl of its own ring run.
     - The typical loop run is timed (loop_cpu_min); each closing note records the CI wall time.
   * - 9
     - cal_fail at 12 % off the count is tighter than the band step. With bands 1.25 apart a
       binary search on "too fast" can keep a band 18 to 22 % off target, and even the nearer band
       can read 12.5 % off, so good parts report a failed calibration.
     - false cal_fail
     - Set cal_fail only outside a full band step plus one count of the target (below 48 or above
       84 of 64), and sweep the reference across every band boundary in the logic bench.
     - Not built yet (band_search and its bench); the rule stands in the pending list.
   * - 10
     - vctrl has not reached vhold when the first band count starts: 515 pF through up to 1 kOhm is
       a 0.52 us time constant, so after 1 us the ring reads 9 to 13 % fast and the search can lose
       its top bit.
     - wrong band
     - Hold for at least 3 us before the first count, at start-up and at every relock, and give
       the model the hold path's simulated resistance and a start at either rail.
     - The loop filter's hold bench measures the settling from either rail. The sequencer and
       the model are not built yet; the rule stands in the pending list.
   * - 11
     - The divider's later stages see clocks far below the 250 MHz planned for the cell (100 MHz
       at a 400 MHz output, 75 MHz during a search at ss_hot), where a dynamic node can lose its
       charge with fast devices at 125 C.
     - blocks lock
     - tspc_div2 and the retimer are specified down to a 40 MHz input at every corner. A weak
       keeper on each dynamic node holds it for the 50 ns that the /8 stage floats.
     - Rows divider_range (every corner) and divider_fast_hot (fast devices, 125 C, 1.71 V), from
       1.6 GHz down to 40 MHz.
   * - 12
     - The loop run was too short and started off frequency. The free-running frequency came from
       the first ring cycles, and after 0.6 us the error was still 215 ps and falling.
     - lock rows
     - vctrl is searched in the whole core opened after the pump, counted after the ring has
       settled. The run lasts 80 reference cycles and prints the error's drift over its last
       ten. At tt the error ends at -26 ps with a drift of +2.3 ps; the rest of the tail is the
       slow pole near the filter's zero (R times C1 is 1.6 us).
     - Loop bench at every corner (final_error_ps, drift_ps).
   * - 13
     - The loop bench aborted at ss_hot: each band's ring run lasted a fixed 40 ns, too short for
       the slowest bands.
     - lock_corners
     - Each ring run is sized by a count of the slowest period it can give, and the band scan
       stops at the first band below 800 MHz.
     - Loop bench at ss_hot (band 0 chosen, lock reached).
   * - 19
     - The pending list kept rows that passed.
     - pending list
     - range_bottom, range_top, band_overlap, duty_cycle, power and lock_typical left the list
       once met at every corner that judges them.
     - Every CI run; ``signoff/pending``.
   * - 20
     - CI over its aim: the benches and the fault reruns came to more CPU than a 2-core machine
       can finish in its time.
     - CI time
     - Partly done. The mirror-leg fault is aimed at a 7 s block-bench row instead of the 24 runs
       of the pump row, the loop simulates only the two bands around 800 MHz and runs a fixed
       80 reference cycles, the pump bench settles two cycles at its null, and the duty bench
       uses KLU. The loop does not yet stop on its printed drift, and the duty search still waits
       four comparator clocks a bit. CI took 224 and then 312 CPU minutes (the second on a
       slower spell of the machine), over the 200 allowed; the row stands in the pending list.
     - CI wall and CPU time in each closing note; design note on the CI budget.
   * - 25
     - The pump bench fed the reference to the PFD input that pll_core gives to fb_clk, and drove
       its feedback from a kit buffer, so its null had the wrong sign against the loop.
     - static_phase_error
     - The bench wires PFD, pump, bias and filter as pll_core does, and fb comes from a
       tspc_div2 clocked like the /8 stage and loaded by the retimer. Its null near 0.82 V at tt
       read -39 ps before the fixes of finding 26, against the loop's -60 ps at 0.6 us, about
       20 ps of which was still the settling tail.
     - Pump bench at every corner (null at each control voltage); loop bench at tt.
   * - 26
     - lock_typical missed by the pump's static offset, not by settling: the loop sat at -60 ps
       with feedback early.
     - lock_typical
     - The up level shifter turned its switch off 45 ps later than the down shifter, and the PFD
       read the divider's 70 ps edge 14 ps later than the buffered reference. The shifter's
       pull-up path was doubled and the divider's output inverter doubled, which moved the null
       by +29 ps. lock_typical is met at 28.4 ps.
     - Loop bench at tt (lock_typical); pump bench at tt.
