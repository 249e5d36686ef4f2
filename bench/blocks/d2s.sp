d2s duty and delay testbench

.option method=trap
.param fin=400 vhold=0.8 code=4

* SUPPLIES
vstage vdd_stage 0 {vdd}
vconvert vdd_convert 0 {vdd}
vlogic vdd_logic 0 {vdd}
vhalf half 0 {vdd/2}

* CONTROL VOLTAGE AND BAND CODE
vhold hold 0 {vhold}
rfilter hold vctrl 1.3k
cfilter vctrl 0 15p
vband2 band2_source 0 {vdd*floor(code/4)}
vband1 band1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband0 band0_source 0 {vdd*(code-2*floor(code/2))}
xband2 band2_source 0 0 vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_2
xband1 band1_source 0 0 vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_2
xband0 band0_source 0 0 vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_2

* CLOCK INTO ONE RING STAGE
* A delay cell under its own replica bias turns the kit buffers' full swing
* into the ring's vdd-to-vctrl swing and edges.
vclock clock_source 0 pulse(0 {vdd} 0 {0.16/fin*1u} {0.16/fin*1u} {0.34/fin*1u} {1/fin*1u})
vclockb clockb_source 0 pulse({vdd} 0 0 {0.16/fin*1u} {0.16/fin*1u} {0.34/fin*1u} {1/fin*1u})
xclock clock_source 0 0 vdd_logic vdd_logic clock sky130_fd_sc_hd__buf_4
xclockb clockb_source 0 0 vdd_logic vdd_logic clockb sky130_fd_sc_hd__buf_4
xbias vdd_stage 0 0 vctrl vbn replica_bias
xstage vdd_stage 0 clock clockb inp inn vctrl vbn band2 band1 band0 delay_cell
xnext vdd_stage 0 inp inn next_p next_n vctrl vbn band2 band1 band0 delay_cell
cw_inp inp 0 5f
cw_inn inn 0 5f
cw_vbn vbn 0 5f

* CONVERTER AND ITS LOAD
xdut vdd_convert 0 inp inn out d2s
xload out 0 0 vdd_logic vdd_logic load sky130_fd_sc_hd__inv_2
cw_out out 0 5f

.control
set num_threads=1

* Full-swing drive has 100 ps edges at 1.6 GHz and slower ones below.
* The 40 MHz case is the slowest band at vctrl 1.3 V at the CI corners. With slow devices at
* -40 C the stage cannot follow 40 MHz there, and the ring itself runs that band at 5 to 7 MHz
* with about 0.2 V of differential swing, which the 10 MHz case gives.
foreach case 1 2 3 4
  if $case = 1
    alterparam fin=1600
    alterparam code=0
    alterparam vhold=0.8
    set name = 1600
  end
  if $case = 2
    alterparam fin=400
    alterparam code=4
    alterparam vhold=0.8
    set name = 400
  end
  if $case = 3
    alterparam fin=40
    alterparam code=7
    alterparam vhold=1.3
    set name = 40
  end
  if $case = 4
    alterparam fin=10
    alterparam code=7
    alterparam vhold=1.3
    set name = 10
  end
  reset
  * The step is capped at 100 ps. At a hundredth of the period the slow cases placed the
  * output edges up to 70 ps off, and the 40 MHz case once read an output ahead of its input.
  let period = 1e-6/{$name}
  let tstep = period/100
  if tstep > 100e-12
    let tstep = 100e-12
  end
  let tstop = 12*period
  tran $&tstep $&tstop 0 $&tstep

  * Vectors made before the run belong to the previous plot.
  let period = 1e-6/{$name}
  let tstop = 12*period
  let settle = 8*period

  * EDGE COUNT
  * Every input cycle after the settling must give exactly one output rising edge.
  let swing = v(inp) - v(inn)
  let points = length(swing)
  let late = time[1,points-1] gt settle
  let input_high = swing gt 0
  let output_high = v(out) gt v(half)
  let input_rises = (input_high[1,points-1] - input_high[0,points-2]) gt 0.5
  let output_rises = (output_high[1,points-1] - output_high[0,points-2]) gt 0.5
  let input_count = mean(input_rises*late)*(points-1)
  let output_count = mean(output_rises*late)*(points-1)
  let extra_edges = output_count - input_count

  * DUTY AND DELAY
  * Output edges are looked for from a quarter period before each input edge, so an output that
  * leads its input shows as a negative delay.
  let in_rise = -1
  let in_fall = -1
  let in_next = -1
  let out_rise = -1
  let out_fall = -1
  let out_next = -1
  meas tran in_rise when swing=0 rise=1 from=$&settle
  meas tran in_fall when swing=0 fall=1 from=$&in_rise
  meas tran in_next when swing=0 rise=1 from=$&in_fall
  let rise_search = in_rise - period/4
  let fall_search = in_fall - period/4
  meas tran out_rise when v(out)=v(half) rise=1 from=$&rise_search
  meas tran out_fall when v(out)=v(half) fall=1 from=$&fall_search
  meas tran out_next when v(out)=v(half) rise=1 from=$&out_fall
  meas tran supply avg i(vconvert) from=$&settle to=$&tstop
  meas tran swing_max max swing from=$&settle to=$&tstop

  echo "d2s_extra_edges_{$name}mhz = $&extra_edges"
  if (in_rise > 0) & (in_fall > in_rise) & (in_next > in_fall) & (out_rise > rise_search) & (out_fall > out_rise) & (out_next > out_fall)
    let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
    let input_duty_pct = 100*(in_fall - in_rise)/(in_next - in_rise)
    let rise_delay_ps = 1e12*(out_rise - in_rise)
    let fall_delay_ps = 1e12*(out_fall - in_fall)
    let current_ua = -1e6*supply
    let input_swing_mv = 1000*swing_max
    echo "d2s_duty_{$name}mhz_pct = $&duty_pct"
    echo "d2s_input_duty_{$name}mhz_pct = $&input_duty_pct"
    echo "d2s_rise_delay_{$name}mhz_ps = $&rise_delay_ps"
    echo "d2s_fall_delay_{$name}mhz_ps = $&fall_delay_ps"
    echo "d2s_current_{$name}mhz_ua = $&current_ua"
    echo "d2s_input_swing_{$name}mhz_mv = $&input_swing_mv"
  else
    echo "ERROR: the converter output did not toggle at {$name} MHz"
  end
  destroy all
end
.endc

.end
