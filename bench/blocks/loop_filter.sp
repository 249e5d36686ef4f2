loop_filter block bench: hold settling to the preset from either rail, DC current with hold low, the zero resistor, and C1 over vctrl

.param start=0
.option method=trap reltol=1e-4

vvdd vdd 0 {vdd}

* HOLD RISES AT 10 NS THROUGH A KIT BUFFER
vhold_src hold_src 0 pulse(0 {vdd} 10n 100p 100p 1 2)
xbuf_hold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xlf vdd 0 vctrl hold loop_filter
cw_vctrl vctrl 0 20f

* FILTERS WITH HOLD LOW
* One is ramped for its capacitance. Five more are held at fixed control voltages, so that their
* operating points give the filter's DC current, which the pump must supply in lock.
vlow_src low_src 0 0
xbuf_low low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_4
vramp vctrl_ramp 0 pwl(0 1.3 1 1.3)
xlf_ramp vdd 0 vctrl_ramp low loop_filter
vdc0 vctrl_dc0 0 0.5
vdc1 vctrl_dc1 0 0.7
vdc2 vctrl_dc2 0 0.9
vdc3 vctrl_dc3 0 1.1
vdc4 vctrl_dc4 0 1.3
xlf_dc0 vdd 0 vctrl_dc0 low loop_filter
xlf_dc1 vdd 0 vctrl_dc1 low loop_filter
xlf_dc2 vdd 0 vctrl_dc2 low loop_filter
xlf_dc3 vdd 0 vctrl_dc3 low loop_filter
xlf_dc4 vdd 0 vctrl_dc4 low loop_filter

* ZERO RESISTOR
* vctrl steps by 100 mV about 0.9 V at 1 us. Once the edge is over no current flows into C2, so the
* source's current is the current through R, which is read against the drop from vctrl to the zero node.
vstep vctrl_step 0 pwl(0 0.85 1u 0.85 1.001u 0.95)
xlf_step vdd 0 vctrl_step low loop_filter

* Every run starts with vctrl and the zero node at a share of vdd, so a cold start begins at vdd.
.ic v(vctrl)={start*vdd} v(xlf.zero)={start*vdd}

.control
set num_threads=1
let settle = vector(2)*0
let final = vector(2)*0
let failed = 0
let k = 0

* FROM VDD, THEN FROM GROUND
* Settling is the last time either filter node is more than 10 mV from the final vctrl.
while k < 2
  if k = 0
    alterparam start = 1
  else
    alterparam start = 0
  end
  reset
  tran 1n 6u 0 5n
  let vend = -1
  meas tran vend avg v(vctrl) from=5.8u to=6u
  let away = (abs(v(vctrl) - vend) gt 0.01) + (abs(v(xlf.zero) - vend) gt 0.01)
  let last = vecmax(time*(away gt 0))
  if vend < 0 | last < 10n
    let failed = 1
  end
  let settle[k] = (last - 10n)*1e9
  let final[k] = vend*1e3
  let k = k + 1
end

* DC CURRENT WITH HOLD LOW, FROM THE LAST RUN
* Positive where the filter draws current out of vctrl, as a pump's down current would.
let idc = vector(5)*0
let j = 0
foreach source vdc0 vdc1 vdc2 vdc3 vdc4
  let drawn = 1
  meas tran drawn avg i($source) from=5.8u to=6u
  if drawn = 1
    let failed = 1
  end
  let idc[j] = -drawn*1e9
  let j = j + 1
end

* ZERO RESISTOR, FROM THE LAST RUN
* Read 50 ns after the step, a tenth of R times C1, while most of the step still lies across R.
let step_top = -1
let step_zero = -1
let step_current = 1
meas tran step_top find v(vctrl_step) at=1.05u
meas tran step_zero find v(xlf_step.zero) at=1.05u
meas tran step_current find i(vstep) at=1.05u
let drop = step_top - step_zero
if step_top < 0 | step_zero < 0 | step_current >= 0
  let failed = 1
end
let r_zero = -drop/step_current

* SETTLING AND LEAKAGE FIGURES
if failed = 0
  let s0 = settle[0]
  let s1 = settle[1]
  let f0 = final[0]
  let f1 = final[1]
  echo "preset_from_high_mv = $&f0"
  echo "preset_from_low_mv = $&f1"
  echo "hold_settle_from_high_ns = $&s0"
  echo "hold_settle_from_low_ns = $&s1"
  let worst = vecmax(settle)
  echo "hold_settle_ns = $&worst"
  let i0 = idc[0]
  let i1 = idc[1]
  let i2 = idc[2]
  let i3 = idc[3]
  let i4 = idc[4]
  echo "filter_current_0v5_na = $&i0"
  echo "filter_current_0v7_na = $&i1"
  echo "filter_current_0v9_na = $&i2"
  echo "filter_current_1v1_na = $&i3"
  echo "filter_current_1v3_na = $&i4"
  let largest = vecmax(abs(idc))
  echo "filter_current_max_na = $&largest"
  echo "zero_resistor_ohm = $&r_zero"
else
  echo "loop_filter bench: a measure failed, so no figure is printed"
end

* FILTER CAPACITANCE OVER VCTRL
* The ramped filter's vctrl moves by 1 V in 100 us, so its current is the capacitance at vctrl
* times 10 kV/s, and the zero node lags by a few millivolts. An ac run would need an operating
* point with the held filter floating.
alter @vramp[pwl] = [ 0 0.4 100u 1.4 ]
tran 100n 100u 0 100n
let ctotal = vector(5)*0
let j = 0
foreach volts 0.5 0.7 0.9 1.1 1.3
  let when = ($volts - 0.4)*100u
  let ramp_current = -1
  meas tran ramp_current find i(vramp) at=$&when
  let ctotal[j] = abs(ramp_current)/1e4*1e12
  let j = j + 1
end
let cmin = vecmin(ctotal)
let cmax = vecmax(ctotal)
let cmid = ctotal[2]
echo "c_filter_min_pf = $&cmin"
echo "c_filter_max_pf = $&cmax"
echo "c_filter_at_0v9_pf = $&cmid"
.endc
.end
