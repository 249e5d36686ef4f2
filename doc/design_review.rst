Design review
=============

The plan was handed to reviewers who had no part in it, with only the statement of work and the plan.
They worked concrete cases through it by hand (headroom, range, stability and start-up at the worst
corner, the logic's sequences, CPU time) and reported only faults that they could show. Nothing was
simulated in the review itself. The plan was fixed before design work started, and a second reading
of the plan and the statement of work added cases 9 to 11 later. A review of the first landed design,
with its CI run and two longer runs of its benches, gave findings 12 to 19, 25 and 26, a review of the
revised plan gave findings 20 to 24, and a supply step in the locked loop gave finding 27. A review
of the logic, model and corners landing gave findings 28 to 37, and a reading of the plan revised
from it gave findings 38 to 42. A review of the drawn pump, the logic repairs and the flow gave
findings 43 to 55, and the pump's redesign took up findings 43 to 45, 50, 52 and 55.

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
       frequency (rows divider_range, divider_fast_hot). Logic bench: lock and loss-of-lock cases
       with feedback leading and lagging by 10 ps, 40 ps and an eighth of a period, and reference
       dropout (row logic_bench).
   * - 2
     - A band search with vctrl held at 0.9 V ends on an end band at ss_hot and ff_cold and raises
       cal_fail, because every band's frequency at the hold voltage was off plan.
     - blocks lock
     - Bands are planned at vhold = 0.8 V, the fastest band above 840 MHz at ss_hot and the slowest
       below 380 MHz at ff_cold. A fourth count on the chosen band decides cal_fail.
     - The vco bench prints each band's frequency at vhold at every corner. Logic bench: a
       reference that no band reaches raises cal_fail and never asserts lock (row logic_bench).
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
     - Model bench at every corner: row jitter, with the jitter of each source (ring, filter,
       pump, reference) and the ring's flicker share printed beside it.
   * - 7
     - A single-pole duty averager cannot settle within one decision and reject the 800 MHz ripple
       at once, and one swap per bit does not cancel offset.
     - duty margin
     - Two RC sections of about 20 ns, vdd/2 from matched kit resistors, each bit a swapped pair
       of decisions at least three comparator clocks after the code changes, duty_fail at 0 or 63.
     - Duty bench, first cut, at every corner with six mismatch samples. Logic bench: the duty
       search against the duty bench's measured transfer, duty_fail at codes 0 and 63.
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
     - Set cal_fail only outside a full band step plus one count of the target, and sweep the
       reference across every band boundary in the logic bench. The measured band steps moved the
       upper limit from 84 to 116 counts (finding 17).
     - Logic bench: the band-boundary sweep with each corner's curves (row logic_bench).
   * - 10
     - vctrl has not reached vhold when the first band count starts: 515 pF through up to 1 kOhm is
       a 0.52 us time constant, so after 1 us the ring reads 9 to 13 % fast and the search can lose
       its top bit.
     - wrong band
     - Hold for at least 3 us before the first count, at start-up and at every relock, and give
       the model the hold path's simulated resistance and a start at either rail.
     - The sequencer holds vctrl for 300 reference cycles before each count, at start-up and at
       every relock. Logic bench: vctrl starting at either rail. Rows hold_settling and hold_settling_cold (the loop filter bench, from
       either rail, at most 3 us).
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
       settled. ngspice pauses every ten reference cycles from the 60th, and the run ends once
       the error's trend over ten cycles stays under 0.5 ps at three looks, or at 300 cycles.
       The slow tail near the filter's zero has a time constant of about 114 cycles.
     - Loop bench at every corner (cycles_run, drift_ps, trend_ps; rows lock_typical and
       lock_corners).
   * - 13
     - The loop bench aborted at ss_hot: each band's ring run lasted a fixed 40 ns, too short for
       the slowest bands.
     - lock_corners
     - Each ring run is sized by a count of the slowest period it can give, and the band scan
       stops at the first band below 800 MHz.
     - Loop bench at ss_hot (band 0 chosen, lock reached).
   * - 14
     - Static phase error of 12 to 491 ps over 24 samples. Without mismatch 20 to 45 ps is
       systematic at every corner, and at ss_hot with vctrl at 1.3 V the up source and its cascode
       run out of headroom (-279 ps). Mismatch adds 50 to 90 ps either way.
     - static_phase_error
     - Sixteen attempts, in the design note on the pump's static phase error. The bench's
       feedback now passes the divider's /4 and /8 stages, the mirror legs are longer, the
       steering nodes carry floorplan wire loads, the dump and gate-rail capacitors return to
       vdd, and a MIM pad on nd balances the steering charge near the lock voltage. Headroom at
       1.3 V from 1.71 V at 125 C was not found: a leg near saturation leaves no swing to turn the
       up output device off, and it leaks 0.55 to 0.85 uA.
     - Pump bench at every corner with eight samples (row static_phase_error, in the pending
       list at 28 to 135, 247 to 456 and 14 to 73 ps).
   * - 15
     - Tap error of 3 to 87 ps against 20 ps. The signed error changes sign from sample to sample,
       so mismatch between the main and tap paths dominates, on top of unequal loads.
     - tap_error
     - Not fixed yet. The main and tap paths are to be loaded alike, with the devices that set
       the rising-edge delay sized for matching, after a sensitivity run.
     - Duty bench at every corner with six samples (tap_error, in the pending list).
   * - 16
     - The delay cell's pair is at minimum length while the ring has speed to spare, and the
       ring's flicker noise had not been simulated.
     - jitter margin
     - The noise runs give the ring's flicker share (68 % at tt). It comes from the tail sources,
       the replica's tail copy most, while the pair's own flicker is about 1 %, so the pair stays
       at minimum length. The delay cell is three times its first size with tails of twelve times
       the first tail's area, and the replica holds two copies of the scaled half buffer (design
       note "Ring jitter from the flicker of the tail sources").
     - Model bench at every corner (jitter_rms_ps, ring_flicker_share; row jitter).
   * - 17
     - Measured band steps at the hold voltage are 1.14 to 1.79, so the band nearest the target can
       be 34 % off and a 12 % cal_fail rule fails good parts.
     - false cal_fail
     - The search keeps the band nearest a count of 64, and cal_fail is raised only below 48 or
       above 116 counts (a full step of the widest band pair plus one count). The limit of 84 in
       finding 9 failed good parts at ss_hot between 91 and 100 MHz.
     - Logic bench: the reference swept across every band boundary with each corner's curves
       (no cal_fail, no stuck loop from 50 to 100 MHz).
   * - 18
     - model/ held the benches' post-processing and the transistor loop driver.
     - structure
     - The scripts that run and read benches moved to bench/, and model/ holds the loop model.
     - Repository layout in the README.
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
     - The mirror-leg fault is aimed at a 7 s block-bench row instead of the 24 runs of the pump
       row (since the pump is drawn, at LVS, which finds the slip in the drawn unit-source table in
       seconds), the benches simulate the pump's extraction with each transistor's fingers merged
       (about half the pump bench's CPU of Magic's netlist, design note "Charge pump layout"), the loop simulates only the band that the rule keeps and stops on its printed trend,
       the pump bench settles two cycles at its null, and the duty bench clocks each decision once
       the averager can no longer change it (its 18 samples took 39.8 CPU minutes, against about
       218 before).
     - CI wall and CPU time in each closing note; design note on the CI budget.
   * - 21
     - An agreement figure on the error sequence passes a model whose loop gain is 1.5 times
       wrong, because both runs start from the same state.
     - model_agreement
     - model_error_pct compares the per-cycle corrections e[k] - e[k+1] over the first 50
       reference cycles after the step, as a share of the transistors' largest correction.
     - Loop bench at every corner (row model_agreement, in the pending list at 22 to 31 %).
   * - 22
     - The charge that moves a steering node at each pulse never reaches the output, about 7 to
       9 ps a femtofarad, and interdigitated arrays make the two steering wires unequal.
     - static_phase_error after layout
     - The pump is drawn, and its extraction replaces the schematic's wire loads. The lighter net
       of each steering pair (nu and nd, the cascode sources, the switch gates and the dummy
       drives) carries a met2 stub that brings it within 0.12 fF of its mirror (design note
       "Charge pump layout"). The pump bench prints the charge each steering node takes per pulse.
     - Row steering_charge of the pump bench at every corner with eight samples, and
       static_phase_error of signoff/charge_pump.toml on the extraction (both in the pending
       list).
   * - 23
     - The loop bench chose its band by its own rule, so the transistor checks and the jitter
       could sit at a lock point that the part never uses.
     - jitter at ss_hot
     - The model, the loop bench and the logic take the band from one rule (the band nearest 64
       counts at the hold voltage, with the climb limit of finding 24).
     - Model bench at every corner (every reference from 50 to 100 MHz at its lock point); the
       loop and supply benches pick their band with the same rule at the measured hold voltage.
   * - 24
     - Keeping the band nearest 64 can keep a slower band that cannot climb to the target, so
       vctrl runs to the pump's compliance, lock never asserts and cal_fail stays low.
     - lock at a crossing
     - The slower band is kept only if it counts 56 or more, otherwise the faster neighbour. A
       lock time-out of 1024 reference cycles tries the other bracketing band before cal_fail.
     - Logic bench (band-boundary sweep, lock time-out cases); row band_reach of
       the vco bench at every corner (at least 64/56 from the hold preset down to 0.5 V).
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
   * - 27
     - A 100 mV supply drop in lock slowed the ring by 20 to 25 % and the loop lost lock, because
       the filter held vctrl against vss while the loads sit on vdd.
     - lock under supply noise
     - C1 and C2 return to vdd, with the varactors turned (gate on vdd, well on the inner node,
       the well's junction added) and the MIM bottom plates on vdd. The replica bias's compensation
       capacitor returns to vdd. Hold is asserted from reset through transmission gates to a preset
       one load-like pfet drop below vdd, buffered by a follower.
     - Rows supply_pushing (supply bench, at most 2 % at every corner), hold_settling and
       hold_settling_cold. At slow devices and -40 C the pushing is 3.82 %, listed in the pending
       list (supply_pushing_cold).
   * - 28
     - The up output device could not be cut off at the top of the range. At ss, 125 C, 1.71 V and
       vctrl 1.3 V it carried 440 nA into the idle output, and the down device's idle channel sank 71
       to 87 nA at every vctrl, because a fixed-gate cascode on a steering node clamped one swing from
       its active level cannot turn off.
     - static_phase_error
     - A series switch sits between each steering node and the source of its cascode (M6s, M7s, w=8
       with a half-size dummy on the cascode source), driven from the level shifter of its side and
       copied in the cascode bias stacks. The idle cascode then has no current path. vpc counts the
       switch's drop, so M5 keeps 0.2 V at 1.3 V.
     - Rows pump_idle_current (also at the fast and hot crossing) and idle_term at every corner;
       static_phase_error with eight samples a corner (pump bench).
   * - 29
     - The varactor well of C1 leaked about 40 nA at 125 C, 27 ps at 50 MHz, and no bench saw it.
     - static_phase_error at 50 MHz
     - C1 is all MIM (374 pF), so there is no well. The kit's well diode
       model cannot be loaded in the sign-off library, so the varactor was dropped rather than
       modelled. The pump bench counts the filter's own current at each vctrl and prices the null at 50
       MHz.
     - Rows filter_current and filter_current_fast_hot (loop filter block bench, at most 0.5 nA); the
       pump bench's null includes the filter's current.
   * - 30
     - The model comparison started while the ring still crept from its start-up kick, about a third of
       the first cycle's gap.
     - model_agreement
     - The loop bench starts at the null and steps the reference at edge 8, once the ring has settled,
       and the model starts from the transistors' state at the step. The model takes the pump's
       measured charge against error.
     - Row model_agreement at every corner (loop bench).
   * - 31
     - The model bench's pump deck disagreed with the pump bench's in null and gain.
     - bandwidth_low, jitter, model_agreement
     - The model bench takes its pump figures from the pump bench's circuit, with a pair of skews about
       the null.
     - Model bench at every corner; design note on the model's first cycles gives the comparison run.
   * - 32
     - Jitter is set by the ring's flicker, and the loop bandwidth left most of it in.
     - jitter
     - The loop gain is raised (pump code 3 from reset, R 1.27 kOhm, C1 374 pF, C2 8.3 pF, chosen
       on the model with the pump gain of the pump bench). The ring is scaled three times in width,
       current and band capacitance with tails of twelve times their area, and its replica loop is
       compensated for the tails' 1.7 pF (design notes "Ring jitter from the flicker of the tail
       sources" and "Replica-bias loop had no phase margin"). The model bench read 4.96, 6.25 and
       4.13 ps at tt, ss_hot and ff_cold; the ring and replica take 7.8 mW at tt.
     - Row jitter (model bench).
   * - 33
     - lock_time has one lock window of margin, and a hold preset 20 mV low breaks it.
     - lock_time margin
     - While the loop is unlocked a phase miss aborts the open count window, so lock asserts four
       clean windows after the last miss. The hold is 128 reference cycles, 1.28 us at 100 MHz,
       which is 1.31 times the slowest hold settling of the last CI run's loop filter bench (977.6 ns
       with slow devices at -40 C and 1.71 V, transistors). Rows hold_settling and hold_settling_cold
       follow the hold at 1024 ns. The logic bench (model with the RTL in Icarus, committed case
       files) locks in 14.15 to 14.53 us at 50 MHz.
     - Logic bench cases lock_time_preset_low and lock_time_preset_high at every corner (preset 20 mV
       off, lock within 20 us), and cold_start at 50 and 100 MHz; rows hold_settling and
       hold_settling_cold (loop filter block bench).
   * - 34
     - Leaving SEARCH does not stop the band search, which can set cal_fail on a good part.
     - false cal_fail
     - The band search is held in abort outside SEARCH and the duty search outside LOCKED, and an
       aborted count window gives no result. HOLD waits for the band search to be idle before it
       starts one, and CLOSE waits for the duty search.
     - Logic bench cases enable_toggle_band_search and enable_toggle_duty_search at every corner,
       with enable cleared for one cycle at each of the eleven cycles from the search's start.
   * - 35
     - A manual band out of reach leaves the loop in CLOSE with no status.
     - silent failure
     - The lock time-out also runs with auto_band clear. It keeps the band set by hand, sets
       STATUS.lock_timeout (bit 5) and stops with hold asserted.
     - Logic bench cases manual_band_out_of_reach at every corner.
   * - 36
     - The filter-resistor fault reran the whole model bench, noise runs included.
     - CI time
     - The noise runs moved into a module of their own, which the noise bench (make noise, with the
       phase noise plot) and the model bench share. The specification's jitter row reads the model
       bench, and a row whose figure is not printed fails rather than stands open, so the model bench
       still runs the noise sources and prints the jitter.
     - The filter-resistor fault is aimed at phase_margin_typical, a copy of the phase margin row at
       tt alone, so the fault stage reruns the model bench at one corner (finding 54).
   * - 37
     - The crossings stop the ring in band 7 at slow and cold, the converter at fast and cold, the
       pump's reference start at slow devices, and supply pushing exceeds 2 % at slow and cold.
     - start-up and range
     - The converter's tail is biased through a resistor, so it keeps its current at every crossing
       (design note "Converter at the crossings"). The pump reference's start-up branch is sized to
       come up within 1 us at slow devices (design note "Bias start-up from a supply ramp"). The scaled ring pushes less
       (supply_pushing_cold 1.80 % at slow devices and -40 C). The ring still does not start in band
       7 at vctrl 1.3 V with slow devices at -40 C (design note "Replica-bias loop had no phase
       margin"). make crossings was run once on the scaled ring (design note "Runs at the crossings").
     - Rows ring_start_cold, ring_start_hot_fast, d2s_edges_cold, d2s_duty_cold,
       d2s_edges_hot_fast and supply_pushing_cold; make crossings outside CI. Pending rows
       ring_start_cold and crossing_runs for what is not mended.
   * - 38
     - The pump and noise benches probed devices by schematic name, which an extraction renumbers.
     - every pump-derived row after layout
     - Every pump figure comes from ports and named nets. The steering charge is the charge lost per
       pulse from up-only and down-only trains at the null's on-time, and the noise bench reads the on-
       time from the output current.
     - make pump-renamed runs the pump, model and noise benches at tt on a copy of the pump and filter
       with every device renamed and compares every figure. Every bench of signoff/pll.toml now
       simulates the pump's extraction.
   * - 39
     - CI would reach about 320 CPU minutes.
     - CI limit
     - Each bench has a CPU cap. The pump's null is read at 100 MHz with the measured idle and filter
       currents added over the 50 MHz cycle, and the model bench is split.
     - The closing note of each landing checks the CI run against the caps; the 50 MHz check of the
       pump bench is in the design note on the null at the worst reference.
   * - 40
     - The static-error budget priced charge at a gain the pump never reaches, and the series switch
       adds charge to every pulse.
     - static_phase_error at ss_hot
     - The budget terms are priced at the gain at the null that the pump bench prints. The PFD bench
       measures the turn-on as the time until the output current reaches 90 % of Icp.
     - Rows pump_gain_at_null, steering_term, idle_term and steering_charge at every corner with eight
       samples (pump bench).
   * - 41
     - Raising vpc took M5's headroom, and the down current fell near 0.45 V at ff_cold.
     - static_phase_error at the range ends
     - vpc is lowered by a larger M5 drain drop in the vpc stack (0.21 V), and M6 is wider.
     - Rows pump_current_match_low and pump_current_match_high at every corner, and
       pump_down_current_cold at slow devices and -40 C (charge pump block bench).
   * - 42
     - A lock-time row over references would be judged on stale parameters, and 50 MHz is not the worst
       reference.
     - lock within 20 us
     - The loop filter was chosen with the model on the measured parameters for a lock time within 18
       us at ss_hot from 58 to 62 MHz, and make model-params refreshes the case files. The model
       bench runs pll_ctrl in Icarus at 21 references from 50 to 100 MHz and on both sides of every
       band boundary, from the parameters that the same run has just measured.
     - Rows lock_time and lock_time_references (model bench) at every corner.
   * - 43
     - At ss_hot the extracted null at 1.3 V sat about 42 ps from the one at 1.1 V, and a stack of
       series switch and cascode removes only the wire on nuc.
     - static_phase_error on the drawn pump
     - Measured first: with the nuc and ndc wire deleted from a scratch copy of the extraction, the
       step stayed at 39.4 ps. The idle paths are now copies of the output paths (series switch and
       cascode to dump), and a wider M6 and a longer reset were tried. The step comes from nuc's
       idle level, which is M6's cutoff below about 1.15 V and out above it, and the dip that it
       puts on nu at turn-on.
     - Not met: pump bench, 24 samples on the extraction, 3.1 to 69.1 ps, 3 over 40 ps, all at
       ss_hot and 1.3 V; nominal -29.0 ps there (design note "Charge pump with matched windows and
       mirrors"). Pending row static_phase_error, with M6's gate switched from a rail of its own as
       the next attempt.
   * - 44
     - The up and down windows were matched by a tuned delay stage and a tuned nu dummy, which
       cancelled a skew from the pump's unequal loads and the divider's slower edge.
     - static_phase_error over corners and mismatch
     - Four equal PFD output inverters with equal pump loads (dummy gates on up and dn_b). The
       reference passes div_replica, a copy of the divider's output stage. gsd follows dn through a
       copy of gsu's two stages. The tripled delay stage and the nu dummy are gone.
     - PFD block bench (signoff sim, nominal, outside CI): up and down widths at zero skew 1.6 to 1.7 ps apart at the three corners,
       against 22 ps before. Pump bench: window difference at the switches 4.2 to 15.3 ps without
       mismatch and 3.3 to 34.8 ps over 24 samples (project row switch_window_match, pending).
   * - 45
     - The extraction amplified mismatch through timing nets that were never balanced (upd, lsuh and
       lsdh, lsuq and lsdq).
     - static_phase_error under mismatch
     - The up and down drives are mirror images in the switch rows, and every timing net's lighter
       partner carries a stub. The pump bench prints each steering node's idle-less-active level,
       and `python3 -m bench.pump regress` fits the nulls on them.
     - Extraction: every pair within 0.1 fF. The fit explains 8 to 53 % of the nulls' spread; the
       spread follows the series switches' window difference at zero skew (correlation 0.69 to
       0.84), so timing mismatch in front of the switches dominates (design note "Charge pump with
       matched windows and mirrors", section Measured before redrawing).
   * - 46
     - The pump bench ran its 24 samples in both configurations on the same extraction, about 110 CPU
       minutes for one row, and the two draws gave two verdicts.
     - CI limit, one row with one verdict
     - The pump bench and static_phase_error stay in signoff/pll.toml, where the pump's layout key
       makes every bench simulate its extraction. signoff/charge_pump.toml no longer runs it.
     - CI run of the ready status and the drawn pump alone (43 min 48 s, 222.7 CPU minutes): the
       pump bench ran its 24 samples once, 63.6 CPU minutes, and static_phase_error has one verdict.
   * - 47
     - lock rose before the duty trim had settled, and an aborted search left a trial code on both
       correctors.
     - the clock the PHY uses
     - STATUS.ready and the ready port of pll_ctrl rise once lock holds and a duty search run wholly
       under auto_duty is done, and fall with lock. An aborted search returns both correctors to the
       last settled code (32 from reset), which DUTY[13:8] reads.
     - Logic bench cases ready_after_duty_done at every corner at 50 and 100 MHz and
       duty_search_lost_lock (row logic_bench). Row ready_after_lock (model bench): 242 reference
       cycles from lock to ready at every reference and corner in the same CI run.
   * - 48
     - An analog configuration could only pass a row whose bench holds drawn cells alone, so its
       static_phase_error row could never pass.
     - a row that can never pass
     - signoff/charge_pump.toml judges the drawn pump on bench/pump_alone.sp, which holds the
       extracted pump, kit buffers on its inputs and a 10 uA reference current from the bench, and
       prints the up and down current match at 0.5, 0.9 and 1.3 V.
     - Row pump_current_match of signoff/charge_pump.toml, 8 samples at each corner: 0.49 to 5.53 %,
       8 of 24 over 3 % in the same CI run. It stays pending until the pump's mirrors are redrawn
       (finding 55).
   * - 49
     - The CPU caps sat under the figures already measured.
     - CI limit
     - Caps from the measured figures, 190 CPU minutes in all, and the window row of the pump from
       the pump bench's own runs.
     - Not met: the same CI run took 222.7 CPU minutes on a host slower per thread than the last, with
       the pump, loop and duty benches over their caps (pending row ci_cpu_caps, design note "CI over
       its CPU budget").
   * - 50
     - A PFD row on up and dn would judge nets that the pump does not use, and removing the up
       window's extension shortens the up on-time.
     - static_phase_error; pump_gain_at_null
     - The pump bench reads the on-times of gu, gd, gsu and gsd at zero skew, and the project row
       switch_window_match holds their difference within 5 ps. The PFD's evaluating, precharge and
       reset-discharge devices are two to two and a half times their first sizes. A reset delay at l = 0.5 um was tried
       and not kept.
     - Not met: switch_window_match 3.3 to 34.8 ps, pump_gain_at_null 0.809 at ff_cold sample 4
       (pump bench, 24 samples, extracted). The longer reset raised the gain at the null to 0.953
       to 0.964 nominally but moved every null about 15 ps negative.
   * - 51
     - ready went wrong when auto_duty changed: set in LOCKED it started no search, and cleared in a
       search it let the search end on an unrelated code.
     - the clock the PHY uses
     - Clearing auto_duty aborts the search, and the duty search is held in abort while auto_duty is
       clear. LOCKED starts a search whenever auto_duty is set and no search is running or done, so
       setting auto_duty in LOCKED takes ready low until the new search is done.
     - Logic bench cases duty_search_auto_duty_cleared, duty_search_auto_duty_set_locked and
       ready_without_auto_duty (row logic_bench).
   * - 52
     - A reference replica placed in pll_core alone would split the pump bench from the loop.
     - static_phase_error read on a different circuit from the loop
     - div_replica is a leaf cell. pll_core, bench/pump.sp, bench/blocks/pfd.sp (one on each input)
       and the noise bench's pump deck instantiate it. The pump bench reads its skew at the PFD's
       inputs (ref_pfd and fb), and the loop bench reads its phase error there.
     - Loop bench at tt: settled at +0.7 ps, where the pump bench's nulls are +1.4 and +2.1 ps. At
       ss_hot and ff_cold the loop sits 12 and 23 ps earlier than the bench, not traced (design note
       "Charge pump with matched windows and mirrors", section The bench's null against the settled
       loop).
   * - 53
     - A bench's time-out failed CI on a slow or loaded host, at 45 minutes for the loop bench and 30
       for the model bench.
     - CI refused for time alone
     - Every bench has its minutes at about three times its wall time on a lightly loaded 8-core
       host, 90 for the loop and model benches.
     - Time-outs of signoff/pll.toml and signoff/charge_pump.toml, set from the longest run of each
       bench in the same CI run (design note "CI over its CPU budget"). No host twice as slow has
       run them yet.
   * - 54
     - No fault moved a row of the model, and both pump faults were layout faults.
     - a requirement of the specification unmet
     - The filter-resistor fault is aimed at phase_margin_typical, the phase margin row at tt alone,
       which reruns the model bench at one corner. A second circuit fault clocks the divider's
       retimer from the wrong stage, which divider_range catches. The logic fault and the pump's two
       layout faults stay.
     - Fault stages of the same CI run: all five faults caught, 403 s of wall time and about 9 CPU
       minutes in signoff/pll.toml, 3 s in signoff/charge_pump.toml.
   * - 55
     - The mirrors mismatched by up to 6.4 %, since each side copied one reference unit into six.
     - static_phase_error under mismatch
     - npref and pref are six units each, copies of the output paths with their own cascodes. The
       project rows pump_current_match, _low and _high take 8 samples.
     - Not met on the pump alone: 0.39 to 3.58 % over 24 samples, one over 3 % (pending row
       charge_pump:spec:pump_current_match). The project rows, 8 samples at tt in CI, read at most
       2.43, 2.54 and 2.88 % and are met; at ff_cold outside CI they reached 3.03 and 3.43 %. Units
       at twice and four times the area met the row (1.86 and 1.71 %) but moved the nulls 12 and 30
       ps later, and at twice the area three ff_cold samples went wrong (design note section Mirror
       area).
   * - 56
     - Results showed the unscaled ring, enable claimed to power the whole core, and the band
       override hid which band keeps the loop rows.
     - documents
     - Results rerun in one CI run, CTRL and BAND rows rewritten.
     - README, registers
