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
* The 40 MHz case is the slowest band at vctrl 1.3 V, where the swing is smallest.
foreach case 1 2 3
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
  reset
  let tstep = 1e-6/{$name}/100
  let tstop = 12e-6/{$name}
  tran $&tstep $&tstop 0 $&tstep

  * Vectors made before the run belong to the previous plot.
  let tstop = 12e-6/{$name}
  let settle = 8e-6/{$name}

  let swing = v(inp) - v(inn)
  let in_rise = -1
  let out_rise = -1
  let out_fall = -1
  let out_next = -1
  let in_fall = -1
  meas tran in_rise when swing=0 rise=1 from=$&settle
  meas tran out_rise when v(out)=v(half) rise=1 from=$&in_rise
  meas tran in_fall when swing=0 fall=1 from=$&in_rise
  meas tran out_fall when v(out)=v(half) fall=1 from=$&in_fall
  meas tran out_next when v(out)=v(half) rise=1 from=$&out_fall
  meas tran supply avg i(vconvert) from=$&settle to=$&tstop
  meas tran swing_max max swing from=$&settle to=$&tstop

  if (in_rise > 0) & (out_rise > in_rise) & (in_fall > in_rise) & (out_fall > in_fall) & (out_next > out_fall)
    let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
    let rise_delay_ps = 1e12*(out_rise - in_rise)
    let fall_delay_ps = 1e12*(out_fall - in_fall)
    let current_ua = -1e6*supply
    let input_swing_mv = 1000*swing_max
    echo "d2s_duty_{$name}mhz_pct = $&duty_pct"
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
