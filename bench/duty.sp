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
* The control section plays the trim logic: it stops the run at each decision, reads duty_high
* and moves these sources.
vcode5 code5_source 0 0
vcode4 code4_source 0 0
vcode3 code3_source 0 0
vcode2 code2_source 0 0
vcode1 code1_source 0 0
vcode0 code0_source 0 0
vswap swap_source 0 0
vclock clock_source 0 pulse(0 {vdd} 80n 100p 100p 39.9n 80n)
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
* The ring starts from a running ring's phases and the averager from mid supply, so the run
* spends no time on start-up.
.ic v(o1p)={vdd} v(o1n)={vdd-0.6} v(o2p)={vdd-0.09} v(o2n)={vdd-0.51}
.ic v(o3p)={vdd-0.3} v(o3n)={vdd-0.3} v(o4p)={vdd-0.51} v(o4n)={vdd-0.09}
.ic v(xdetect.mid)={vdd/2} v(avg)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply_value = v(vdd_logic)
set supply = $&supply_value
destroy all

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
alter vband2 dc = $&level2
alter vband1 dc = $&level1
alter vband0 dc = $&level0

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

* TRIM SEARCH
* Each bit is tried for four comparator clocks: the code moves 5 ns after a clock edge, the
* third edge after it gives decision A with swap low and the fourth decision B with swap high.
* duty_high reads high for a high duty in A and low in B, and the bit is cleared only when both
* agree that the duty is high.
set code = 32
set bit = 32
let level5 = $supply
alter vcode5 dc = $&level5
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vswap dc = 0
foreach stop_time 245n 325n 565n 645n 885n 965n 1205n 1285n 1525n 1605n 1845n 1925n
  stop when time = $stop_time
end
tran 25p 1990n 0 25p
foreach step 5 4 3 2 1 0
  let points = length(time)
  let first = v(duty_high)[points-1] gt $supply/2
  let level = $supply
  alter vswap dc = $&level
  resume
  let points = length(time)
  let second = v(duty_high)[points-1] gt $supply/2
  alter vswap dc = 0
  let high = first and (second eq 0)
  let low = (first eq 0) and second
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
  resume
end

wrdata duty_wave.txt v(clk_out) v(clk90_out) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let band_code = $chosen
let vctrl_mv = 1000*$tune_now
let search_code = $code
print band_code vctrl_mv search_code
.endc

.end
