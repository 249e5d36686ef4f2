dcc block bench: duty against trim code at 800 MHz

* SUPPLIES
vdd vdd 0 {vdd}
vdcc vdd_dcc 0 {vdd}

* CLOCK SOURCE
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
xsrc clk_src 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_4
xedge clk_buf 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1
cw_in clk_in 0 5f

* CODE
vcode5 code5_src 0 0
vcode4 code4_src 0 0
vcode3 code3_src 0 0
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0
xbuf5 code5_src 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf4 code4_src 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf3 code3_src 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf2 code2_src 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf1 code1_src 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf0 code0_src 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdcc vdd_dcc 0 clk_in code5 code4 code3 code2 code1 code0 clk_out dcc

* LOAD
xload clk_out 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_16
cw_out clk_out 0 50f

.option method=trap
.control
set num_threads=1
op
set supply = "$&v(vdd)"
setplot const
destroy all
let supply = $supply
let duty = vector(64)
let power = vector(64)
let input_duty = 0
let bad = 0
let code = 0
while code < 64
  let bit5 = supply*(floor(code/32) % 2)
  let bit4 = supply*(floor(code/16) % 2)
  let bit3 = supply*(floor(code/8) % 2)
  let bit2 = supply*(floor(code/4) % 2)
  let bit1 = supply*(floor(code/2) % 2)
  let bit0 = supply*(code % 2)
  alter vcode5 dc = $&bit5
  alter vcode4 dc = $&bit4
  alter vcode3 dc = $&bit3
  alter vcode2 dc = $&bit2
  alter vcode1 dc = $&bit1
  alter vcode0 dc = $&bit0
  tran 10p 7.5n
  meas tran rise_first when v(clk_out)=$&const.supply/2 rise=2
  meas tran rise_last when v(clk_out)=$&const.supply/2 rise=6
  meas tran fall_first when v(clk_out)=$&const.supply/2 fall=1 td=rise_first
  meas tran fall_last when v(clk_out)=$&const.supply/2 fall=4 td=rise_first
  meas tran current avg i(vdcc) from=rise_first to=rise_last
  meas tran input_rise when v(clk_in)=$&const.supply/2 rise=2
  meas tran input_fall when v(clk_in)=$&const.supply/2 fall=1 td=input_rise
  let period = (rise_last - rise_first)/4
  let ordered = (rise_first gt 0) and (input_fall gt input_rise) and (fall_first gt rise_first) and (fall_last gt fall_first) and (rise_last gt fall_last)
  let const.bad = const.bad + (ordered eq 0) + (abs(period - 1.25n) gt 5p)
  let const.duty[const.code] = 100*(fall_last - rise_first - 3*period)/period
  let const.power[const.code] = -1000*current*const.supply
  let const.input_duty = 100*(input_fall - input_rise)/period
  destroy all
  let const.code = const.code + 1
end
setplot const
let step = duty[1,63] - duty[0,62]
let centre = step[16,47]
if bad eq 0
  let duty_code0_pct = duty[0]
  let duty_code32_pct = duty[32]
  let duty_code63_pct = duty[63]
  let range_below_pct = duty[32] - duty[0]
  let range_above_pct = duty[63] - duty[32]
  let step_min_pct = minimum(step)
  let step_max_pct = maximum(step)
  let step_centre_max_pct = maximum(centre)
  let power_code32_mw = power[32]
  let duty_in_pct = input_duty
  print duty
  print duty_code0_pct duty_code32_pct duty_code63_pct
  print range_below_pct range_above_pct
  print step_min_pct step_max_pct step_centre_max_pct
  print power_code32_mw duty_in_pct
else
  echo "dcc bench: $&bad codes with a missing or disordered edge, no figures"
end
.endc
.end
