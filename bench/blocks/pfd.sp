pfd block bench: reset pulse, up/dn widths for leading and lagging feedback, pump turn-on at code 3

.param skew=0 tedge=100p
.option method=trap reltol=1e-4

vvdd vdd 0 {vdd}

* REFERENCE AND FEEDBACK THROUGH KIT BUFFERS
vref_src ref_src 0 pulse(0 {vdd} 1n {tedge} {tedge} 4.9n 10n)
vfb_src fb_src 0 pulse(0 {vdd} {1n+skew} {tedge} {tedge} 4.9n 10n)
xbuf_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
xbuf_fb fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4
* In the loop both PFD inputs carry the divider's output edge (fb_clk, and the reference through
* div_replica), so here each input passes a div_replica.
xrep_ref vdd 0 ref ref_pfd div_replica
xrep_fb vdd 0 fb fb_pfd div_replica

* PFD LOADED BY THE PUMP, ITS BIAS AND THE FILTER
vicp_src icp_src 0 {vdd}
vlow_src low_src 0 0
xbuf_icp icp_src 0 0 vdd vdd icp sky130_fd_sc_hd__buf_4
xbuf_low low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_4
xpfd vdd 0 ref_pfd fb_pfd up up_b dn dn_b pfd
xcp vdd 0 ib up up_b dn dn_b icp icp low cp_out charge_pump
vsense cp_out vctrl 0
xbias vdd 0 low ib bias
xlf vdd 0 vctrl low loop_filter

* WIRE LOADS BETWEEN BLOCKS
cw_ref ref 0 5f
cw_fb fb 0 5f
cw_ref_pfd ref_pfd 0 5f
cw_fb_pfd fb_pfd 0 5f
cw_up up 0 5f
cw_up_b up_b 0 5f
cw_dn dn 0 5f
cw_dn_b dn_b 0 5f
cw_ib ib 0 5f
cw_cp_out cp_out 0 5f
cw_vctrl vctrl 0 20f

.ic v(vctrl)=0.9 v(xlf.zero)=0.9

.control
set num_threads=1
let widths = vector(6)*0
let slew = 0
let failed = 0
let k = 0

* ZERO, LAGGING AND LEADING FEEDBACK
foreach s 0 1n -1n
  alterparam skew = $s
  reset
  tran 5p 29n 0 50p
  let half = v(vdd)[0]/2
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  meas tran ur when v(up)=$&half rise=3
  meas tran uf when v(up)=$&half fall=3
  meas tran dr when v(dn)=$&half rise=3
  meas tran df when v(dn)=$&half fall=3
  if ur < 0 | uf < 0 | dr < 0 | df < 0
    let failed = 1
  end
  let widths[k] = (uf - ur)*1e12
  let widths[k+1] = (df - dr)*1e12
  let k = k + 2
end

* PUMP TURN-ON
* With the feedback 4 ns late the up side runs alone, and its current 3.3 ns after the up edge
* stands for the DC current. The slew runs from the up edge at the pump's input until the
* output current reaches 90 % of that, so it holds the level shifter, the series switch and
* the charging of the cascode source.
alterparam skew = 4n
reset
tran 5p 29n 0 50p
let half = v(vdd)[0]/2
let ton = -1
let iup_dc = 0
let t90 = -1
meas tran ton when v(up)=$&half rise=3
if ton < 0
  let failed = 1
else
  let tdc = ton + 3.3n
  meas tran iup_dc find i(vsense) at=$&tdc
  let i90 = 0.9*iup_dc
  meas tran t90 when i(vsense)=$&i90 rise=1 td=$&ton
  if t90 < 0 | iup_dc < 1e-6
    let failed = 1
  end
end
let slew = (t90 - ton)*1e12

* FIGURES
if failed = 0
  let reset_width = widths[0]
  if widths[1] < widths[0]
    let reset_width = widths[1]
  end
  let width_skew = widths[0] - widths[1]
  let ratio = reset_width/slew
  let up_zero = widths[0]
  let dn_zero = widths[1]
  let up_lag = widths[2]
  let dn_lag = widths[3]
  let up_lead = widths[4]
  let dn_lead = widths[5]
  echo "reset_pulse_ps = $&reset_width"
  echo "up_dn_width_skew_ps = $&width_skew"
  let iup_ua = iup_dc*1e6
  echo "steering_slew_ps = $&slew"
  echo "up_current_ua = $&iup_ua"
  echo "reset_over_slew = $&ratio"
  echo "up_width_zero_ps = $&up_zero"
  echo "dn_width_zero_ps = $&dn_zero"
  echo "up_width_fb_lag_ps = $&up_lag"
  echo "dn_width_fb_lag_ps = $&dn_lag"
  echo "up_width_fb_lead_ps = $&up_lead"
  echo "dn_width_fb_lead_ps = $&dn_lead"
else
  echo "pfd bench: a measure failed, so no figure is printed"
end
.endc
.end
