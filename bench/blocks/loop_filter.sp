loop_filter block bench: hold settling to vhold from either rail, and leakage at 1.3 V

.param vstart=0
.option method=trap reltol=1e-4

vvdd vdd 0 {vdd}

* HOLD RISES AT 10 NS THROUGH A KIT BUFFER
vhold_src hold_src 0 pulse(0 {vdd} 10n 100p 100p 1 2)
xbuf_hold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xlf vdd 0 vctrl hold loop_filter
cw_vctrl vctrl 0 20f

* SECOND FILTER HELD AT 1.3 V WITH HOLD LOW, FOR LEAKAGE
vlow_src low_src 0 0
xbuf_low low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_4
vleak vctrl_leak 0 1.3
xlf_leak vdd 0 vctrl_leak low loop_filter

.ic v(vctrl)={vstart} v(xlf.zero)={vstart}

.control
set num_threads=1
let settle = vector(2)*0
let final = vector(2)*0
let failed = 0
let k = 0

* FROM GROUND, THEN FROM VDD
while k < 2
  if k = 0
    alterparam vstart = 0
  else
    alterparam vstart = 1.8
  end
  reset
  tran 1n 8u 0 5n
  let vend = -1
  meas tran vend avg v(vctrl) from=7.8u to=8u
  let lo = vend - 0.005
  let hi = vend + 0.005
  let tin = -1
  if k = 0
    meas tran tin when v(vctrl)=$&lo rise=1
  else
    meas tran tin when v(vctrl)=$&hi fall=1
  end
  if vend < 0 | tin < 0
    let failed = 1
  end
  let settle[k] = (tin - 10n)*1e9
  let final[k] = vend*1e3
  let k = k + 1
end

* LEAKAGE WITH HOLD LOW AND VCTRL AT 1.3 V, FROM THE LAST RUN
let ileak = 1
meas tran ileak avg i(vleak) from=7.8u to=8u
let leak = abs(ileak)*1e9

* FIGURES
if failed = 0
  let s0 = settle[0]
  let s1 = settle[1]
  let f0 = final[0]
  let f1 = final[1]
  echo "vhold_from_low_mv = $&f0"
  echo "vhold_from_high_mv = $&f1"
  echo "hold_settle_from_low_ns = $&s0"
  echo "hold_settle_from_high_ns = $&s1"
  echo "leak_at_1v3_na = $&leak"
else
  echo "loop_filter bench: a measure failed, so no figure is printed"
end
.endc
.end
