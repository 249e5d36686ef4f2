duty_detector block bench: average against duty, ripple and settling

* SUPPLIES
vdd vdd 0 {vdd}
vdet vdd_det 0 {vdd}

* CLOCKS AT 45, 50 AND 55 PERCENT
vlow low_src 0 pulse(0 {vdd} 0 100p 100p 462.5p 1250p)
vmid mid_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
vhigh high_src 0 pulse(0 {vdd} 0 100p 100p 587.5p 1250p)
xlow low_src 0 0 vdd vdd clk_low sky130_fd_sc_hd__buf_4
xmid mid_src 0 0 vdd vdd clk_mid sky130_fd_sc_hd__buf_4
xhigh high_src 0 0 vdd vdd clk_high sky130_fd_sc_hd__buf_4

* COMPARATOR CONTROL
vclk cmp_clk_src 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
xclk cmp_clk_src 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
xdlow vdd_det 0 clk_low avg_low half_low duty_detector
xdmid vdd_det 0 clk_mid avg_mid half_mid duty_detector
xdhigh vdd_det 0 clk_high avg_high half_high duty_detector
cw_clk_low clk_low 0 5f
cw_clk_mid clk_mid 0 5f
cw_clk_high clk_high 0 5f
cw_avg_low avg_low 0 5f
cw_avg_mid avg_mid 0 5f
cw_avg_high avg_high 0 5f
cw_half_low half_low 0 5f
cw_half_mid half_mid 0 5f
cw_half_high half_high 0 5f

* LOADS
xclow vdd 0 avg_low half_low 0 cmp_clk decision_low comparator
xcmid vdd 0 avg_mid half_mid 0 cmp_clk decision_mid comparator
xchigh vdd 0 avg_high half_high 0 cmp_clk decision_high comparator

* AVERAGER PRESET
* Every averager starts at mid supply, so the low and high clocks also show the settling from a
* duty error of about 5 %.
.ic v(xdlow.mid)={0.5*vdd} v(avg_low)={0.5*vdd}
.ic v(xdmid.mid)={0.5*vdd} v(avg_mid)={0.5*vdd}
.ic v(xdhigh.mid)={0.5*vdd} v(avg_high)={0.5*vdd}

.option method=trap
* The averager returns the area of the clock, which differs from the duty read at mid-supply
* crossings by the asymmetry of the two edges (shape_pct). error_pct is the averager and
* divider error against the area alone.
.control
set num_threads=1
tran 50p 400n 0 50p
let supply = v(vdd)[0]
let level = supply/2
meas tran low_rise when v(clk_low)=$&level rise=1 td=350n
meas tran low_fall when v(clk_low)=$&level fall=1 td=low_rise
meas tran low_cycle when v(clk_low)=$&level rise=1 td=low_fall
meas tran low_next when v(clk_low)=$&level rise=32 td=low_rise
meas tran mid_rise when v(clk_mid)=$&level rise=1 td=350n
meas tran mid_fall when v(clk_mid)=$&level fall=1 td=mid_rise
meas tran mid_cycle when v(clk_mid)=$&level rise=1 td=mid_fall
meas tran mid_next when v(clk_mid)=$&level rise=32 td=mid_rise
meas tran high_rise when v(clk_high)=$&level rise=1 td=350n
meas tran high_fall when v(clk_high)=$&level fall=1 td=high_rise
meas tran high_cycle when v(clk_high)=$&level rise=1 td=high_fall
meas tran high_next when v(clk_high)=$&level rise=32 td=high_rise
meas tran low_average avg v(avg_low) from=low_rise to=low_next
meas tran mid_average avg v(avg_mid) from=mid_rise to=mid_next
meas tran high_average avg v(avg_high) from=high_rise to=high_next
meas tran mid_half avg v(half_mid) from=mid_rise to=mid_next
meas tran mid_area avg v(clk_mid) from=mid_rise to=mid_next
meas tran mid_ripple pp v(avg_mid) from=330n to=350n
let high_target = high_average - 0.0005*supply
let low_target = low_average + 0.0005*supply
meas tran high_settled when v(avg_high)=$&high_target rise=1
meas tran low_settled when v(avg_low)=$&low_target fall=1
meas tran detector_current avg i(vdet) from=350n to=400n
let low_duty = 100*(low_fall - low_rise)/(low_cycle - low_rise)
let mid_duty = 100*(mid_fall - mid_rise)/(mid_cycle - mid_rise)
let high_duty = 100*(high_fall - high_rise)/(high_cycle - high_rise)
let gain_mv_per_pct = 1000*(high_average - low_average)/(high_duty - low_duty)
let shape_pct = 100*mid_area/supply - mid_duty
let error_pct = 100*(mid_average - mid_half - mid_area)/supply + 50
let ripple_pct = 100*mid_ripple/supply
let settle_high_ns = 1e9*high_settled
let settle_low_ns = 1e9*low_settled
let power_uw = -1e6*detector_current*supply/3
print low_duty mid_duty high_duty
print gain_mv_per_pct shape_pct error_pct ripple_pct settle_high_ns settle_low_ns power_uw
.endc
.end
