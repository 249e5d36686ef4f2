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

* FEEDBACK THROUGH THE DIVIDER'S LAST TWO STAGES
* As in the loop, fb is the q of the /8 toggle, clocked by the /4 toggle and loaded by the retimer
* and the PFD. The /4 toggle's clock (the /2 output) rises every 2.5 ns; its edges in feedback
* cycles 0 and 1 are skewed by sb, those in cycles 2 and 3 by sc.
vhalf_src half_src 0 pwl(0 0
+ {0.9n+sb} 0 {0.9n+sb+tedge} {vdd} {2.15n+sb} {vdd} {2.15n+sb+tedge} 0 {3.4n+sb} 0 {3.4n+sb+tedge} {vdd} {4.65n+sb} {vdd} {4.65n+sb+tedge} 0
+ {5.9n+sb} 0 {5.9n+sb+tedge} {vdd} {7.15n+sb} {vdd} {7.15n+sb+tedge} 0 {8.4n+sb} 0 {8.4n+sb+tedge} {vdd} {9.65n+sb} {vdd} {9.65n+sb+tedge} 0
+ {10.9n+sb} 0 {10.9n+sb+tedge} {vdd} {12.15n+sb} {vdd} {12.15n+sb+tedge} 0 {13.4n+sb} 0 {13.4n+sb+tedge} {vdd} {14.65n+sb} {vdd} {14.65n+sb+tedge} 0
+ {15.9n+sb} 0 {15.9n+sb+tedge} {vdd} {17.15n+sb} {vdd} {17.15n+sb+tedge} 0 {18.4n+sb} 0 {18.4n+sb+tedge} {vdd} {19.65n+sb} {vdd} {19.65n+sb+tedge} 0
+ {20.9n+sc} 0 {20.9n+sc+tedge} {vdd} {22.15n+sc} {vdd} {22.15n+sc+tedge} 0 {23.4n+sc} 0 {23.4n+sc+tedge} {vdd} {24.65n+sc} {vdd} {24.65n+sc+tedge} 0
+ {25.9n+sc} 0 {25.9n+sc+tedge} {vdd} {27.15n+sc} {vdd} {27.15n+sc+tedge} 0 {28.4n+sc} 0 {28.4n+sc+tedge} {vdd} {29.65n+sc} {vdd} {29.65n+sc+tedge} 0
+ {30.9n+sc} 0 {30.9n+sc+tedge} {vdd} {32.15n+sc} {vdd} {32.15n+sc+tedge} 0 {33.4n+sc} 0 {33.4n+sc+tedge} {vdd} {34.65n+sc} {vdd} {34.65n+sc+tedge} 0
+ {35.9n+sc} 0 {35.9n+sc+tedge} {vdd} {37.15n+sc} {vdd} {37.15n+sc+tedge} 0 {38.4n+sc} 0 {38.4n+sc+tedge} {vdd} {39.65n+sc} {vdd} {39.65n+sc+tedge} 0)
xbuf_half half_src 0 0 vdd_div vdd_div half sky130_fd_sc_hd__buf_2
xquarter vdd_div 0 half quarter quarter_b tspc_div2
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
cw_half half 0 5f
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

* Both toggles start low, so the first skewed clock edge raises quarter and then fb.
.ic v(quarter)=0 v(xquarter.state)={vdd} v(fb)=0 v(xeighth.state)={vdd}

.control
set num_threads=1

* SEARCH STATE, KEPT IN THE CONSTANT PLOT ACROSS RUNS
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

* STEERING NODE CURRENTS
* The channel currents of the devices on nu and nd exclude their capacitive parts, so their sum is
* the current that charges each steering node. A p-type device's id is positive out of its drain.
set up_units = ( 0 1 2 3 4 5 )
set down_units = ( 0 1 2 3 4 5 )
set pch = msky130_fd_pr__pfet_01v8
set nch = msky130_fd_pr__nfet_01v8
set steering = ( @m.xcp.xm6.{$pch}[id] @m.xcp.xm2.{$pch}[id] @m.xcp.xm7.{$nch}[id] @m.xcp.xm3.{$nch}[id] )
foreach u $up_units
  set steering = ( $steering @m.xcp.xm5_{$u}.{$pch}[id] )
end
foreach u $down_units
  set steering = ( $steering @m.xcp.xm8_{$u}.{$nch}[id] )
end

* NULL SEARCH AT EACH CONTROL VOLTAGE
* The first run measures cycle 1 at the guess less the bracket and cycle 3 at the
* guess plus the bracket, each after a cycle at the same skew. The second run settles
* for two cycles at the secant estimate and measures the third.
foreach mv 500 700 900 1100 1300
  let vcnow = $mv/1000
  alterparam vc = $&vcnow
  let plo = guess - bracket
  let phi = guess + bracket
  alterparam sb = $&plo
  alterparam sc = $&phi
  reset
  tran 5p 39n 0 50p
  let vsup = 0
  meas tran vsup avg v(vdd) from=0.5n to=1n
  let midlevel = vsup/2
  let tr2 = -1
  let tf2 = -1
  let tr3 = -1
  let tf3 = -1
  let q2 = 1
  let q3 = 1
  meas tran tr2 when v(ref)=$&midlevel rise=2
  meas tran tf2 when v(fb)=$&midlevel rise=2
  meas tran tr3 when v(ref)=$&midlevel rise=4
  meas tran tf3 when v(fb)=$&midlevel rise=4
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
  save all $steering
  tran 5p 29n 0 50p
  let vsup = 0
  meas tran vsup avg v(vdd) from=0.5n to=1n
  let midlevel = vsup/2
  let tr2 = -1
  let tf2 = -1
  let q2 = 1
  meas tran tr2 when v(ref)=$&midlevel rise=3
  meas tran tf2 when v(fb)=$&midlevel rise=3
  meas tran q2 integ i(vsense) from=19n to=29n
  if tr2 < 0 | tf2 < 0 | abs(q2) > 1e-9
    let failed = 1
  end
  let inu = 0*time
  foreach u $up_units
    let inu = inu + @m.xcp.xm5_{$u}.{$pch}[id]
  end
  let inu = inu - @m.xcp.xm6.{$pch}[id] - @m.xcp.xm2.{$pch}[id]
  let ind = 0*time
  foreach u $down_units
    let ind = ind + @m.xcp.xm8_{$u}.{$nch}[id]
  end
  let ind = ind - @m.xcp.xm7.{$nch}[id] - @m.xcp.xm3.{$nch}[id]
  set wr_singlescale
  set wr_vecnames
  wrdata pump_{$mv}mv.txt inu ind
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
