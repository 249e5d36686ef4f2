duty trim testbench at 800 MHz

.include cells/ring.spice
.option method=trap klu

* SUPPLIES
vring vdd_ring 0 {vdd}
vconvert vdd_convert 0 {vdd}
vcorrect vdd_correct 0 {vdd}
vdetect vdd_detect 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CONTROL VOLTAGE
vtune tune 0 0.8
rfilter tune vctrl 1.3k
cfilter vctrl 0 15p

* BAND CODE
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
xband2 band2_source 0 0 vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_2
xband1 band1_source 0 0 vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_2
xband0 band0_source 0 0 vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_2

* RING AND CONVERTERS
xring vdd_ring 0 0 vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n ring
xd1 vdd_convert 0 o1p o1n d1 d2s
xd2 vdd_convert 0 o2p o2n d2 d2s
xd3 vdd_convert 0 o3p o3n d3 d2s
xd4 vdd_convert 0 o4p o4n d4 d2s
cw_d1 d1 0 5f
cw_d2 d2 0 5f
cw_d3 d3 0 5f
cw_d4 d4 0 5f

* DIVIDER AND DUMMY STAND-INS
xdivider d2 0 0 vdd_logic vdd_logic divider_in sky130_fd_sc_hd__inv_2
xdummy d4 0 0 vdd_logic vdd_logic dummy_in sky130_fd_sc_hd__inv_2

* CORRECTORS
xmain vdd_correct 0 d1 code5 code4 code3 code2 code1 code0 clk_out dcc
xtap vdd_correct 0 d3 code5 code4 code3 code2 code1 code0 clk90_out dcc

* OUTPUT LOADS
xload_main clk_out 0 0 vdd_logic vdd_logic load_main sky130_fd_sc_hd__clkbuf_16
xload_tap clk90_out 0 0 vdd_logic vdd_logic load_tap sky130_fd_sc_hd__clkbuf_16
cw_clk_out clk_out 0 50f
cw_clk90_out clk90_out 0 50f

* DETECTOR AND COMPARATOR
xdetect vdd_detect 0 clk_out avg ref_half duty_detector
xcompare vdd_detect 0 avg ref_half swap compare_clock duty_high comparator
xlogic_in duty_high 0 0 vdd_logic vdd_logic duty_high_in sky130_fd_sc_hd__buf_2
cw_avg avg 0 5f
cw_ref_half ref_half 0 5f
cw_duty_high duty_high 0 5f

* LOGIC STAND-IN
* The control section plays the trim logic: it stops the run at each decision, clocks the
* comparator, reads duty_high and moves these sources.
vcode5 code5_source 0 0
vcode4 code4_source 0 0
vcode3 code3_source 0 0
vcode2 code2_source 0 0
vcode1 code1_source 0 0
vcode0 code0_source 0 0
vswap swap_source 0 0
vclock clock_source 0 0
xcode5 code5_source 0 0 vdd_logic vdd_logic code5 sky130_fd_sc_hd__buf_2
xcode4 code4_source 0 0 vdd_logic vdd_logic code4 sky130_fd_sc_hd__buf_2
xcode3 code3_source 0 0 vdd_logic vdd_logic code3 sky130_fd_sc_hd__buf_2
xcode2 code2_source 0 0 vdd_logic vdd_logic code2 sky130_fd_sc_hd__buf_2
xcode1 code1_source 0 0 vdd_logic vdd_logic code1 sky130_fd_sc_hd__buf_2
xcode0 code0_source 0 0 vdd_logic vdd_logic code0 sky130_fd_sc_hd__buf_2
xswap swap_source 0 0 vdd_logic vdd_logic swap sky130_fd_sc_hd__buf_2
xclock clock_source 0 0 vdd_logic vdd_logic compare_clock sky130_fd_sc_hd__buf_2
cw_code5 code5 0 5f
cw_code4 code4 0 5f
cw_code3 code3 0 5f
cw_code2 code2 0 5f
cw_code1 code1 0 5f
cw_code0 code0 0 5f
cw_swap swap 0 5f
cw_compare_clock compare_clock 0 5f

* INITIAL STATE
* The ring starts from a running ring's phases. The averager starts from averager_start, which
* the control section sets to the mean of clk_out at code 32 before the search.
.param averager_start={vdd/2}
.ic v(o1p)={vdd} v(o1n)={vdd-0.6} v(o2p)={vdd-0.09} v(o2n)={vdd-0.51}
.ic v(o3p)={vdd-0.3} v(o3n)={vdd-0.3} v(o4p)={vdd-0.51} v(o4n)={vdd-0.09}
.ic v(xdetect.mid)={averager_start} v(avg)={averager_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply_value = v(vdd_logic)
set supply = $&supply_value
let half_value = supply_value/2
set level = $&half_value
destroy all
alter vcode5 dc = $supply

* BAND AT 0.8 V
* Each short run counts the ring's rising crossings before any meas, because a meas that finds
* nothing voids the run. Bands are stepped from band 2 towards 800 MHz until the frequency
* passes it, and the nearer of the last two is kept.
set band = 2
set last_band = -1
set last_frequency = 0
set chosen = -1
set tries = 0
while $chosen < 0
  let bit2 = floor($band/4)
  let bit1 = floor($band/2) - 2*bit2
  let bit0 = $band - 2*floor($band/2)
  let level2 = bit2*$supply
  let level1 = bit1*$supply
  let level0 = bit0*$supply
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  tran 25p 8n 0 25p
  let swing = v(o1p) - v(o1n)
  let positive = swing gt 0
  let points = length(positive)
  let rising = positive[1,points-1] - positive[0,points-2]
  let count = mean(rising gt 0.5)*(points-1)
  let frequency = 0
  if count > 4.5
    meas tran edge_first when swing=0 rise=2
    meas tran edge_last when swing=0 rise=5
    let frequency = 3/(edge_last - edge_first)
  end
  set frequency_now = $&frequency
  destroy all
  let tries_next = $tries + 1
  set tries = $&tries_next
  let above = $frequency_now gt 800e6
  if $last_band >= 0
    let last_above = $last_frequency gt 800e6
    if above ne last_above
      let here_error = 1e3
      if $frequency_now > 0
        let here_error = abs(ln($frequency_now/800e6))
      end
      let last_error = 1e3
      if $last_frequency > 0
        let last_error = abs(ln($last_frequency/800e6))
      end
      if here_error < last_error
        set chosen = $band
        set chosen_frequency = $frequency_now
      else
        set chosen = $last_band
        set chosen_frequency = $last_frequency
      end
    end
  end
  if $chosen < 0
    set last_band = $band
    set last_frequency = $frequency_now
    if above
      let next = $band + 1
    else
      let next = $band - 1
    end
    if (next < 0) or (next > 7) or ($tries > 8)
      echo "duty bench: no band brackets 800 MHz at 0.8 V"
      quit 1
    end
    set band = $&next
  end
end
let bit2 = floor($chosen/4)
let bit1 = floor($chosen/2) - 2*bit2
let bit0 = $chosen - 2*floor($chosen/2)
let level2 = bit2*$supply
let level1 = bit1*$supply
let level0 = bit0*$supply
set band_level2 = $&level2
set band_level1 = $&level1
set band_level0 = $&level0
alter vband2 dc = $band_level2
alter vband1 dc = $band_level1
alter vband0 dc = $band_level0

* CONTROL VOLTAGE FOR 800 MHZ
* Secant steps from 0.8 V, the first one sized from a gain of two times the frequency per volt.
* These runs are longer and skip three cycles, because the ring's bias is still settling early on.
set tune_last = 0.8
set frequency_last = $chosen_frequency
let tune_first = 0.8 + ($chosen_frequency - 800e6)/(2*$chosen_frequency)
set tune_now = $&tune_first
set steps = 0
set settled = 0
while $settled = 0
  alter vtune dc = $tune_now
  tran 25p 16n 0 25p
  let swing = v(o1p) - v(o1n)
  let positive = swing gt 0
  let points = length(positive)
  let rising = positive[1,points-1] - positive[0,points-2]
  let count = mean(rising gt 0.5)*(points-1)
  if count < 10.5
    echo "duty bench: the ring slowed below 650 MHz at vctrl $tune_now V"
    quit 1
  end
  meas tran edge_first when swing=0 rise=4
  meas tran edge_last when swing=0 rise=10
  let frequency = 6/(edge_last - edge_first)
  set frequency_now = $&frequency
  let clk_start = -1
  let clk_stop = -1
  meas tran clk_start when v(clk_out)=$level rise=4
  meas tran clk_stop when v(clk_out)=$level rise=10
  if (clk_start < 0) or (clk_stop < 0)
    echo "duty bench: clk_out has fewer than ten cycles at vctrl $tune_now V"
    quit 1
  end
  meas tran clk_mean avg v(clk_out) from=$&clk_start to=$&clk_stop
  set averager_level = $&clk_mean
  destroy all
  let steps_next = $steps + 1
  set steps = $&steps_next
  let miss = abs($frequency_now - 800e6)
  if (miss < 0.5e6) or ($steps >= 6)
    set settled = 1
  else
    let slope = ($frequency_now - $frequency_last)/($tune_now - $tune_last)
    let tune_next = $tune_now + (800e6 - $frequency_now)/slope
    if tune_next < 0.3
      let tune_next = 0.3
    end
    if tune_next > 1.5
      let tune_next = 1.5
    end
    set tune_last = $tune_now
    set frequency_last = $frequency_now
    set tune_now = $&tune_next
  end
end
alter vtune dc = $tune_now

* AVERAGER PRESET
* The last control-voltage run ran at code 32, so the averager starts from the mean of clk_out
* there. A reset applies the new .ic and drops every alter, so the sources are set again.
alterparam averager_start = $averager_level
reset
alter vband2 dc = $band_level2
alter vband1 dc = $band_level1
alter vband0 dc = $band_level0
alter vtune dc = $tune_now
alter vcode5 dc = $supply

* TRIM SEARCH
* The logic's bit order, swap and rule: decision A with swap low, decision B with swap high, and
* a bit is cleared only when both say the duty is high. The logic clocks A 280 ns and B 360 ns
* after the code moves, when the averager has nearly settled. The run clocks A as soon as the
* comparator cannot decide otherwise than it would on the settled averager, whose value is the
* mean of clk_out: either the averager and that mean lie on the same side of ref_half, each by
* more than the comparator's offset bound, or the averager is within the tolerance of that mean.
* The check runs every 5 ns on the last whole clk_out cycles from 20 ns after the code moves,
* and A is clocked at 280 ns at the latest. B follows the swap by 40 ns as in the logic, because
* the swap kicks the averager. The offset bound is five times the input pair's designed sigma.
* Decisions that disagree although A saw the averager beyond the bound show a larger offset,
* which voids the run.
let tolerance_value = 0.0003*$supply
set tolerance = $&tolerance_value
set offset_bound = 5e-3
set code = 32
set bit = 32
set change_time = 0
save v(clk_out) v(clk90_out) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(avg) v(ref_half) v(duty_high)
stop when time = 30n
tran 25p 2500n 0 25p
foreach step 5 4 3 2 1 0
  foreach swapped 0 1

    * WAIT FOR THE AVERAGER
    let latest = $change_time + 279.9n
    let waiting_value = 1 - $swapped
    set waiting = $&waiting_value
    while $waiting = 1
      let points = length(time)
      let now = time[points-1]
      let window_start = now - 10n
      let clk_start = -1
      let clk_stop = -1
      meas tran clk_start when v(clk_out)=$level rise=1 td=$&window_start
      meas tran clk_stop when v(clk_out)=$level rise=7 td=$&window_start
      if (clk_start < 0) or (clk_stop < 0) or (clk_stop > now)
        echo "duty bench: fewer than seven clk_out cycles in the 10 ns before $&now s"
        quit 1
      end
      meas tran final_value avg v(clk_out) from=$&clk_start to=$&clk_stop
      let final_margin = final_value - v(ref_half)[points-1]
      let present_margin = v(avg)[points-1] - v(ref_half)[points-1]
      let residual = abs(v(avg)[points-1] - final_value)
      let same_side = (final_margin*present_margin gt 0) and (abs(final_margin) gt $offset_bound) and (abs(present_margin) gt $offset_bound)
      if same_side or (residual < $tolerance) or (now > latest)
        set waiting = 0
        set same_side = $&same_side
        let waited_ns = 1e9*(now - $change_time)
        set waited_text = $&waited_ns
        let residual_mv = 1e3*residual
        set residual_text = $&residual_mv
      else
        let next_check = now + 5n
        set next_check = $&next_check
        delete all
        stop when time = $next_check
        resume
      end
    end

    * DECISION
    alter vclock dc = $supply
    let points = length(time)
    let read_time = time[points-1] + 5n
    set read_time = $&read_time
    delete all
    stop when time = $read_time
    resume
    let points = length(time)
    let high_now = v(duty_high)[points-1] gt $supply/2
    set decision_$swapped = $&high_now
    alter vclock dc = 0
    if $swapped = 0
      echo "trim bit $step: A clocked $waited_text ns after the code moved, averager $residual_text mV from the mean of clk_out"
      alter vswap dc = $supply
      let next_check = time[points-1] + 40n
      set next_check = $&next_check
      delete all
      stop when time = $next_check
      resume
    else
      alter vswap dc = 0
    end
  end

  * NEXT CODE
  let high = $decision_0 and ($decision_1 eq 0)
  let low = ($decision_0 eq 0) and $decision_1
  if $same_side and (high eq 0) and (low eq 0)
    echo "duty bench: bit $step's decisions disagree although the averager sat beyond the offset bound"
    quit 1
  end
  if high
    let code_next = $code - $bit
    echo "trim bit $step: duty high"
  else
    let code_next = $code
    if low
      echo "trim bit $step: duty low"
    else
      echo "trim bit $step: decisions disagree, bit kept"
    end
  end
  let bit_next = $bit/2
  if $step > 0
    let code_next = code_next + bit_next
  end
  set code = $&code_next
  set bit = $&bit_next
  let level5 = $supply*(floor($code/32) % 2)
  let level4 = $supply*(floor($code/16) % 2)
  let level3 = $supply*(floor($code/8) % 2)
  let level2 = $supply*(floor($code/4) % 2)
  let level1 = $supply*(floor($code/2) % 2)
  let level0 = $supply*($code % 2)
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  let points = length(time)
  let change_value = time[points-1]
  set change_time = $&change_value

  * The final code runs on for the duty and tap windows.
  if $step > 0
    let next_check = change_value + 20n
  else
    let next_check = change_value + 55n
  end
  set next_check = $&next_check
  delete all
  stop when time = $next_check
  resume
end

wrdata duty_wave.txt v(clk_out) v(clk90_out) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let band_code = $chosen
let vctrl_mv = 1000*$tune_now
let search_code = $code
print band_code vctrl_mv search_code
.endc

.end
