charge_pump block bench: up and down currents over the output range at 1.71 V, code 3

* The pump and its bias run from 1.71 V, or less at a corner that sets less.
.param vsup={min(vdd, 1.71)} vo=0.9

vvdd vdd 0 {vsup}

* PHASES AND CODES THROUGH KIT BUFFERS
vup_src up_src 0 0
vupb_src upb_src 0 {vsup}
vdn_src dn_src 0 0
vdnb_src dnb_src 0 {vsup}
vicp0_src icp0_src 0 {vsup}
vicp1_src icp1_src 0 {vsup}
vhold_src hold_src 0 0
vpd_src pd_src 0 0
xbuf_up up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_4
xbuf_upb upb_src 0 0 vdd vdd up_b sky130_fd_sc_hd__buf_4
xbuf_dn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_4
xbuf_dnb dnb_src 0 0 vdd vdd dn_b sky130_fd_sc_hd__buf_4
xbuf_icp0 icp0_src 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_4
xbuf_icp1 icp1_src 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_4
xbuf_hold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_4

* PUMP AND BIAS, OUTPUT HELD BY A SOURCE
xbias vdd 0 pd ib bias
xcp vdd 0 ib up up_b dn dn_b icp1 icp0 hold out charge_pump
vout out 0 {vo}

.control
set num_threads=1
let vs = 0
op
let vs = v(vdd)

* UP CURRENT OVER THE OUTPUT RANGE
alter vup_src dc = $&vs
alter vupb_src dc = 0
dc vout 0.45 1.35 0.05
let iup = i(vout)
let iup_min = vecmin(iup)*1e6
let iup_max = vecmax(iup)*1e6
echo "iup_min_ua = $&iup_min"
echo "iup_max_ua = $&iup_max"

* DOWN CURRENT OVER THE OUTPUT RANGE
alter vup_src dc = 0
alter vupb_src dc = $&vs
alter vdn_src dc = $&vs
alter vdnb_src dc = 0
dc vout 0.45 1.35 0.05
let idn = -i(vout)
let idn_min = vecmin(idn)*1e6
let idn_max = vecmax(idn)*1e6
let mism = vecmax(abs(dc1.iup - idn)/(0.5*(dc1.iup + idn)))*100
echo "idn_min_ua = $&idn_min"
echo "idn_max_ua = $&idn_max"
echo "up_down_mismatch_pct = $&mism"

* MATCH AT 0.9 V AND AT THE ENDS OF THE RANGE
* Points 1, 9 and 17 of the sweep are 0.5, 0.9 and 1.3 V.
let mism_lo = abs(dc1.iup[1] - idn[1])/(0.5*(dc1.iup[1] + idn[1]))*100
let iup_mid = dc1.iup[9]*1e6
let idn_mid = idn[9]*1e6
let mism_mid = abs(iup_mid - idn_mid)/(0.5*(iup_mid + idn_mid))*100
let mism_hi = abs(dc1.iup[17] - idn[17])/(0.5*(dc1.iup[17] + idn[17]))*100
echo "iup_0v9_ua = $&iup_mid"
echo "idn_0v9_ua = $&idn_mid"
echo "up_down_mismatch_0v5_pct = $&mism_lo"
echo "up_down_mismatch_0v9_pct = $&mism_mid"
echo "up_down_mismatch_1v3_pct = $&mism_hi"

* DOWN CURRENT AT THE BOTTOM OF THE RANGE, AGAINST THE UP CURRENT THERE
let dn_short_0v45 = abs(dc1.iup[0] - idn[0])/dc1.iup[0]*100
let dn_short_0v5 = abs(dc1.iup[1] - idn[1])/dc1.iup[1]*100
let dn_short = dn_short_0v45
if dn_short_0v5 > dn_short
  let dn_short = dn_short_0v5
end
echo "dn_vs_up_0v45_pct = $&dn_short_0v45"
echo "dn_vs_up_0v5_pct = $&dn_short_0v5"
echo "dn_vs_up_low_end_pct = $&dn_short"

* IDLE OVER THE RANGE, BOTH SIDES OFF
alter vdn_src dc = 0
alter vdnb_src dc = $&vs
dc vout 0.5 1.3 0.05
let idle_range = vecmax(abs(i(vout)))*1e9
echo "idle_current_na = $&idle_range"

* IDLE AND HOLD AT BOTH ENDS OF THE COMPLIANCE RANGE
dc vout 0.45 1.35 0.9
let idle = vecmax(abs(i(vout)))*1e9
echo "idle_leak_na = $&idle"
alter vup_src dc = $&vs
alter vupb_src dc = 0
alter vhold_src dc = $&vs
dc vout 0.45 1.35 0.9
let held = vecmax(abs(i(vout)))*1e9
echo "hold_leak_na = $&held"

* CODES 0 TO 3, UP CURRENT AT 0.9 V
alter vhold_src dc = 0
alter vicp0_src dc = 0
alter vicp1_src dc = 0
op
let i0 = i(vout)*1e6
echo "icp_code0_ua = $&i0"
alter vicp0_src dc = $&vs
op
let i1 = i(vout)*1e6
echo "icp_code1_ua = $&i1"
alter vicp0_src dc = 0
alter vicp1_src dc = $&vs
op
let i2 = i(vout)*1e6
echo "icp_code2_ua = $&i2"
alter vicp0_src dc = $&vs
op
let i3 = i(vout)*1e6
echo "icp_code3_ua = $&i3"
.endc
.end
