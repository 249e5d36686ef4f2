pump bench: static phase error of PFD, charge pump, bias and loop filter at 100 MHz

.param vc=0.9 sb=0 sc=0 tedge=100p
.option method=trap reltol=1e-4 klu

* SUPPLIES, ONE A BLOCK FOR THE CURRENT FIGURES
vvdd vdd 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_lf vdd_lf 0 {vdd}
vdd_div vdd_div 0 {vdd}

* REFERENCE THROUGH A KIT BUFFER
vref_src ref_src 0 pulse(0 {vdd} 1n {tedge} {tedge} 4.9n 10n)
xbuf_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4

* FEEDBACK FROM THE DIVIDER'S LAST STAGE
* As in the loop, fb is the q of the /8 toggle, loaded by the retimer and the PFD. Its clock
* (the /4 output) rises every 5 ns; the rising edges that start feedback cycles 0 and 1 are
* skewed by sb, those of cycles 2 and 3 by sc.
vquarter_src quarter_src 0 pwl(0 0 {1n+sb} 0 {1n+sb+tedge} {vdd} {3.5n+sb} {vdd} {3.5n+sb+tedge} 0
+ {6n+sb} 0 {6n+sb+tedge} {vdd} {8.5n+sb} {vdd} {8.5n+sb+tedge} 0
+ {11n+sb} 0 {11n+sb+tedge} {vdd} {13.5n+sb} {vdd} {13.5n+sb+tedge} 0
+ {16n+sb} 0 {16n+sb+tedge} {vdd} {18.5n+sb} {vdd} {18.5n+sb+tedge} 0
+ {21n+sc} 0 {21n+sc+tedge} {vdd} {23.5n+sc} {vdd} {23.5n+sc+tedge} 0
+ {26n+sc} 0 {26n+sc+tedge} {vdd} {28.5n+sc} {vdd} {28.5n+sc+tedge} 0
+ {31n+sc} 0 {31n+sc+tedge} {vdd} {33.5n+sc} {vdd} {33.5n+sc+tedge} 0
+ {36n+sc} 0 {36n+sc+tedge} {vdd} {38.5n+sc} {vdd} {38.5n+sc+tedge} 0)
xbuf_quarter quarter_src 0 0 vdd_div vdd_div quarter sky130_fd_sc_hd__buf_2
xeighth vdd_div 0 quarter fb fb_b tspc_div2
xretime vdd_div 0 quarter fb fb_quad retimer

* STATIC CONTROLS THROUGH KIT BUFFERS
vicp0_src icp0_src 0 {vdd}
vicp1_src icp1_src 0 0
vhold_src hold_src 0 0
vpd_src pd_src 0 0
xbuf_icp0 icp0_src 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_4
xbuf_icp1 icp1_src 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_4
xbuf_hold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST
* The PFD is wired as in pll_core: the ring slows as vctrl rises, so fb takes the PFD's ref side.
xpfd vdd_pfd 0 fb ref up up_b dn dn_b pfd
xcp vdd_cp 0 ib up up_b dn dn_b icp1 icp0 hold cp_out charge_pump
xbias vdd_bias 0 pd ib bias
vsense cp_out vctrl 0
xlf vdd_lf 0 vctrl hold loop_filter

* WIRE LOADS BETWEEN BLOCKS
cw_ref ref 0 5f
cw_fb fb 0 5f
cw_quarter quarter 0 5f
cw_fb_quad fb_quad 0 5f
cw_up up 0 5f
cw_up_b up_b 0 5f
cw_dn dn 0 5f
cw_dn_b dn_b 0 5f
cw_ib ib 0 5f
cw_icp0 icp0 0 5f
cw_icp1 icp1 0 5f
cw_hold hold 0 5f
cw_pd pd 0 5f
cw_cp_out cp_out 0 5f
cw_vctrl vctrl 0 20f

* Both filter nodes start at the control voltage under test, so the filter still loads the pump.
.ic v(vctrl)={vc} v(xlf.zero)={vc}

* The /8 toggle starts with fb low, so the first skewed clock edge raises it.
.ic v(fb)=0 v(xeighth.state)={vdd}

.control
set num_threads=1

* SEARCH STATE, KEPT IN THE CONSTANT PLOT ACROSS RUNS
let points = vector(5)*0.2 + 0.5
let nulls = vector(5)*0
let gains = vector(5)*0
let failed = 0
let k = 0
let vcnow = 0
let guess = 0
let bracket = 40e-12
let plo = 0
let phi = 0
let slope = 0
let estimate = 0
let pcheck = 0
let ua_pfd = 0
let ua_cp = 0
let ua_bias = 0
let ua_lf = 0

* NULL SEARCH AT EACH CONTROL VOLTAGE
* The first run measures cycle 1 at the guess less the bracket and cycle 3 at the
* guess plus the bracket, each after a cycle at the same skew. The second run settles
* for two cycles at the secant estimate and measures the third.
while k < 5
  let vcnow = points[k]
  alterparam vc = $&vcnow
  let plo = guess - bracket
  let phi = guess + bracket
  alterparam sb = $&plo
  alterparam sc = $&phi
  reset
  tran 5p 39n 0 50p
  let vsup = 0
  meas tran vsup avg v(vdd) from=0.5n to=1n
  let half = vsup/2
  let tr2 = -1
  let tf2 = -1
  let tr3 = -1
  let tf3 = -1
  let q2 = 1
  let q3 = 1
  meas tran tr2 when v(ref)=$&half rise=2
  meas tran tf2 when v(fb)=$&half rise=2
  meas tran tr3 when v(ref)=$&half rise=4
  meas tran tf3 when v(fb)=$&half rise=4
  meas tran q2 integ i(vsense) from=9n to=19n
  meas tran q3 integ i(vsense) from=29n to=39n
  if tr2 < 0 | tf2 < 0 | tr3 < 0 | tf3 < 0 | abs(q2) > 1e-9 | abs(q3) > 1e-9
    let failed = 1
  end
  let slope = (q3 - q2)/((tf3 - tr3) - (tf2 - tr2))
  let estimate = (tf2 - tr2) - q2/slope
  let pcheck = plo + estimate - (tf2 - tr2)

  alterparam sb = $&pcheck
  alterparam sc = $&pcheck
  reset
  tran 5p 29n 0 50p
  let vsup = 0
  meas tran vsup avg v(vdd) from=0.5n to=1n
  let half = vsup/2
  let tr2 = -1
  let tf2 = -1
  let q2 = 1
  meas tran tr2 when v(ref)=$&half rise=3
  meas tran tf2 when v(fb)=$&half rise=3
  meas tran q2 integ i(vsense) from=19n to=29n
  if tr2 < 0 | tf2 < 0 | abs(q2) > 1e-9
    let failed = 1
  end
  let nulls[k] = ((tf2 - tr2) - q2/slope)*1e12
  let gains[k] = abs(slope)*1e6
  let guess = pcheck - q2/slope
  if k = 2
    let ipfd = 1
    let icp = 1
    let ibias = 1
    let ilf = 1
    meas tran ipfd avg i(vdd_pfd) from=19n to=29n
    meas tran icp avg i(vdd_cp) from=19n to=29n
    meas tran ibias avg i(vdd_bias) from=19n to=29n
    meas tran ilf avg i(vdd_lf) from=19n to=29n
    let ua_pfd = -ipfd*1e6
    let ua_cp = -icp*1e6
    let ua_bias = -ibias*1e6
    let ua_lf = -ilf*1e6
  end
  let k = k + 1
end

* FIGURES
if failed = 0
  let worst = vecmax(abs(nulls))
  let lowgain = vecmin(gains)
  let n050 = nulls[0]
  let n070 = nulls[1]
  let n090 = nulls[2]
  let n110 = nulls[3]
  let n130 = nulls[4]
  let g050 = gains[0]
  let g070 = gains[1]
  let g090 = gains[2]
  let g110 = gains[3]
  let g130 = gains[4]
  echo "null_ps_v050 = $&n050"
  echo "null_ps_v070 = $&n070"
  echo "null_ps_v090 = $&n090"
  echo "null_ps_v110 = $&n110"
  echo "null_ps_v130 = $&n130"
  echo "gain_ua_v050 = $&g050"
  echo "gain_ua_v070 = $&g070"
  echo "gain_ua_v090 = $&g090"
  echo "gain_ua_v110 = $&g110"
  echo "gain_ua_v130 = $&g130"
  echo "static_phase_error_ps = $&worst"
  echo "pump_gain_ua = $&lowgain"
  echo "pfd_current_ua = $&ua_pfd"
  echo "pump_current_ua = $&ua_cp"
  echo "bias_current_ua = $&ua_bias"
  echo "filter_current_ua = $&ua_lf"
else
  echo "pump bench: a measure or the null search failed, so no figure is printed"
end
.endc
.end
