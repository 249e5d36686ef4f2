charge pump alone: up and down output currents at icp code 3

* The pump runs from 1.71 V, or less at a corner that sets less, where the up side has least headroom.
.param vsup={min(vdd, 1.71)}

vvdd vdd 0 {vsup}

* REFERENCE CURRENT
* One 10 uA unit, what the bias block sources at its design point. The row compares the two sides,
* so the bias block's own spread over corners is left out.
iref vdd ib 10u

* PHASES AND CODES THROUGH KIT BUFFERS
vup_src up_src 0 {vsup}
vupb_src upb_src 0 0
vdn_src dn_src 0 0
vdnb_src dnb_src 0 {vsup}
vcode_src code_src 0 {vsup}
vhold_src hold_src 0 0
xbuf_up up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_4
xbuf_upb upb_src 0 0 vdd vdd up_b sky130_fd_sc_hd__buf_4
xbuf_dn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_4
xbuf_dnb dnb_src 0 0 vdd vdd dn_b sky130_fd_sc_hd__buf_4
xbuf_icp0 code_src 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_4
xbuf_icp1 code_src 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_4
xbuf_hold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4

* PUMP, OUTPUT HELD BY A SOURCE
xcp vdd 0 ib up up_b dn dn_b icp1 icp0 hold out charge_pump
vout out 0 0.9

.control
set num_threads=1
let vs = 0
op
let vs = v(vdd)

* UP SIDE ON
dc vout 0.5 1.3 0.4
let iup = i(vout)

* DOWN SIDE ON
alter vup_src dc = 0
alter vupb_src dc = $&vs
alter vdn_src dc = $&vs
alter vdnb_src dc = 0
dc vout 0.5 1.3 0.4
let idn = -i(vout)

* MATCH AT 0.5, 0.9 AND 1.3 V
let mism = abs(dc1.iup - idn)/(0.5*(dc1.iup + idn))*100
let iup_0v9 = dc1.iup[1]*1e6
let idn_0v9 = idn[1]*1e6
let mism_0v5 = mism[0]
let mism_0v9 = mism[1]
let mism_1v3 = mism[2]
let mism_max = vecmax(mism)
echo "iup_0v9_ua = $&iup_0v9"
echo "idn_0v9_ua = $&idn_0v9"
echo "up_down_mismatch_0v5_pct = $&mism_0v5"
echo "up_down_mismatch_0v9_pct = $&mism_0v9"
echo "up_down_mismatch_1v3_pct = $&mism_1v3"
echo "up_down_mismatch_max_pct = $&mism_max"
.endc
.end
