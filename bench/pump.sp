pump bench: static phase error of PFD, charge pump, bias and loop filter

.param vc=0.9 sb=0 sc=0 tedge=100p period=10n
.param drive=0 upon=0 downon=0 start={drive ? 1.2n : 1}
.param widthup=300p widthupb=300p lagup=0 widthdown=300p widthdownb=300p lagdown=0
.option method=trap reltol=1e-4

* Every run sets KLU after its reset, since a reset restores the default sparse solver. The sparse
* solver read the nA-level idle and filter currents of the DC runs and trains as 0 or 1 uA. With
* Magic's netlist of the drawn pump KLU once found no operating point at ff_cold for the runs with
* the PFD and divider powered, which then took the sparse solver; on the merged extraction that
* the benches now simulate, KLU found every operating point and runs 10 to 15 % faster (design note
* "Charge pump layout", section Merged fingers).

* SUPPLIES, ONE A BLOCK FOR THE CURRENT FIGURES
* The PFD and divider are switched off while the bench drives the pump, because their floating
* dynamic nodes cost the operating point three times the iterations.
vvdd vdd 0 {vdd}
vdd_pfd vdd_pfd 0 {drive ? 0 : vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_lf vdd_lf 0 {vdd}
vdd_div vdd_div 0 {drive ? 0 : vdd}

* REFERENCE THROUGH A KIT BUFFER AND THE COPY OF THE DIVIDER'S OUTPUT STAGE
* As in pll_core, the PFD takes the reference from div_replica (ref_pfd), so that its two inputs rise
* with the same edge, and the skew is read between ref_pfd and fb.
vref_src ref_src 0 pulse(0 {vdd} {drive ? 1 : 1n} {tedge} {tedge} {period/2-tedge} {period})
xbuf_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
xref_replica vdd_div 0 ref ref_pfd div_replica

* FEEDBACK THROUGH THE DIVIDER'S LAST TWO STAGES
* As in the loop, fb is the q of the /8 toggle, clocked by the /4 toggle and loaded by the retimer
* and the PFD. The /4 toggle's clock (the /2 output) rises every quarter period; its edges in
* feedback cycles 0 to 2 are skewed by sb, those in cycles 3 to 5 by sc.
vhalf_src half_src 0 pwl(0 0
+ {0.9n+sb} 0 {0.9n+sb+tedge} {vdd} {0.9n+1*period/8+sb} {vdd} {0.9n+1*period/8+sb+tedge} 0
+ {0.9n+1*period/4+sb} 0 {0.9n+1*period/4+sb+tedge} {vdd} {0.9n+3*period/8+sb} {vdd} {0.9n+3*period/8+sb+tedge} 0
+ {0.9n+2*period/4+sb} 0 {0.9n+2*period/4+sb+tedge} {vdd} {0.9n+5*period/8+sb} {vdd} {0.9n+5*period/8+sb+tedge} 0
+ {0.9n+3*period/4+sb} 0 {0.9n+3*period/4+sb+tedge} {vdd} {0.9n+7*period/8+sb} {vdd} {0.9n+7*period/8+sb+tedge} 0
+ {0.9n+4*period/4+sb} 0 {0.9n+4*period/4+sb+tedge} {vdd} {0.9n+9*period/8+sb} {vdd} {0.9n+9*period/8+sb+tedge} 0
+ {0.9n+5*period/4+sb} 0 {0.9n+5*period/4+sb+tedge} {vdd} {0.9n+11*period/8+sb} {vdd} {0.9n+11*period/8+sb+tedge} 0
+ {0.9n+6*period/4+sb} 0 {0.9n+6*period/4+sb+tedge} {vdd} {0.9n+13*period/8+sb} {vdd} {0.9n+13*period/8+sb+tedge} 0
+ {0.9n+7*period/4+sb} 0 {0.9n+7*period/4+sb+tedge} {vdd} {0.9n+15*period/8+sb} {vdd} {0.9n+15*period/8+sb+tedge} 0
+ {0.9n+8*period/4+sb} 0 {0.9n+8*period/4+sb+tedge} {vdd} {0.9n+17*period/8+sb} {vdd} {0.9n+17*period/8+sb+tedge} 0
+ {0.9n+9*period/4+sb} 0 {0.9n+9*period/4+sb+tedge} {vdd} {0.9n+19*period/8+sb} {vdd} {0.9n+19*period/8+sb+tedge} 0
+ {0.9n+10*period/4+sb} 0 {0.9n+10*period/4+sb+tedge} {vdd} {0.9n+21*period/8+sb} {vdd} {0.9n+21*period/8+sb+tedge} 0
+ {0.9n+11*period/4+sb} 0 {0.9n+11*period/4+sb+tedge} {vdd} {0.9n+23*period/8+sb} {vdd} {0.9n+23*period/8+sb+tedge} 0
+ {0.9n+12*period/4+sc} 0 {0.9n+12*period/4+sc+tedge} {vdd} {0.9n+25*period/8+sc} {vdd} {0.9n+25*period/8+sc+tedge} 0
+ {0.9n+13*period/4+sc} 0 {0.9n+13*period/4+sc+tedge} {vdd} {0.9n+27*period/8+sc} {vdd} {0.9n+27*period/8+sc+tedge} 0
+ {0.9n+14*period/4+sc} 0 {0.9n+14*period/4+sc+tedge} {vdd} {0.9n+29*period/8+sc} {vdd} {0.9n+29*period/8+sc+tedge} 0
+ {0.9n+15*period/4+sc} 0 {0.9n+15*period/4+sc+tedge} {vdd} {0.9n+31*period/8+sc} {vdd} {0.9n+31*period/8+sc+tedge} 0
+ {0.9n+16*period/4+sc} 0 {0.9n+16*period/4+sc+tedge} {vdd} {0.9n+33*period/8+sc} {vdd} {0.9n+33*period/8+sc+tedge} 0
+ {0.9n+17*period/4+sc} 0 {0.9n+17*period/4+sc+tedge} {vdd} {0.9n+35*period/8+sc} {vdd} {0.9n+35*period/8+sc+tedge} 0
+ {0.9n+18*period/4+sc} 0 {0.9n+18*period/4+sc+tedge} {vdd} {0.9n+37*period/8+sc} {vdd} {0.9n+37*period/8+sc+tedge} 0
+ {0.9n+19*period/4+sc} 0 {0.9n+19*period/4+sc+tedge} {vdd} {0.9n+39*period/8+sc} {vdd} {0.9n+39*period/8+sc+tedge} 0
+ {0.9n+20*period/4+sc} 0 {0.9n+20*period/4+sc+tedge} {vdd} {0.9n+41*period/8+sc} {vdd} {0.9n+41*period/8+sc+tedge} 0
+ {0.9n+21*period/4+sc} 0 {0.9n+21*period/4+sc+tedge} {vdd} {0.9n+43*period/8+sc} {vdd} {0.9n+43*period/8+sc+tedge} 0
+ {0.9n+22*period/4+sc} 0 {0.9n+22*period/4+sc+tedge} {vdd} {0.9n+45*period/8+sc} {vdd} {0.9n+45*period/8+sc+tedge} 0
+ {0.9n+23*period/4+sc} 0 {0.9n+23*period/4+sc+tedge} {vdd} {0.9n+47*period/8+sc} {vdd} {0.9n+47*period/8+sc+tedge} 0)
+ td={drive ? 1 : 0}
xbuf_half half_src 0 0 vdd_div vdd_div half sky130_fd_sc_hd__buf_2
xquarter vdd_div 0 half quarter quarter_b tspc_div2
xeighth vdd_div 0 quarter fb fb_b tspc_div2
xretime vdd_div 0 quarter fb fb_quad retimer

* STATIC CONTROLS THROUGH KIT BUFFERS, PUMP CODE 3
vicp0_src icp0_src 0 {vdd}
vicp1_src icp1_src 0 {vdd}
vhold_src hold_src 0 0
vpd_src pd_src 0 0
xbuf_icp0 icp0_src 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_4
xbuf_icp1 icp1_src 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_4
xbuf_hold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST
* The PFD is wired as in pll_core: the ring slows as vctrl rises, so fb takes the PFD's ref side.
xpfd vdd_pfd 0 fb ref_pfd up up_b dn dn_b pfd
xcp vdd_cp 0 ib cp_up cp_up_b cp_dn cp_dn_b icp1 icp0 hold cp_out charge_pump
xbias vdd_bias 0 pd ib bias
vsense cp_out vctrl 0
xlf vdd_lf 0 vctrl hold loop_filter

* PUMP INPUTS, FROM THE PFD OR FROM BENCH DRIVERS
* The pulse trains and DC runs that price the null must see the same mismatch draw as the null
* runs, and a second pump would be another draw. So both paths stay in the one netlist and drive
* switches them between runs through 1 mOhm and 1 TOhm. With drive low the netlist is wired as
* pll_core, and the open path moved the nulls by less than 0.001 ps.
rpfd_up up cp_up {drive ? 1T : 1m}
rpfd_up_b up_b cp_up_b {drive ? 1T : 1m}
rpfd_dn dn cp_dn {drive ? 1T : 1m}
rpfd_dn_b dn_b cp_dn_b {drive ? 1T : 1m}
rdrive_up drive_up cp_up {drive ? 1m : 1T}
rdrive_up_b drive_up_b cp_up_b {drive ? 1m : 1T}
rdrive_dn drive_dn cp_dn {drive ? 1m : 1T}
rdrive_dn_b drive_dn_b cp_dn_b {drive ? 1m : 1T}

* BENCH DRIVERS
* The dc values set the DC runs. In a transient each input pulses twice with the edges of the null,
* up in cycles 0 and 1 and down in cycles 2 and 3, and each complement starts its pulse after a lag.
* Between trains the pulses start after any run ends, so they add no time steps.
vdrive_up drive_up_src 0 dc {vdd*upon} pwl(0 0
+ {start} 0 {start+tedge} {vdd} {start+widthup} {vdd} {start+widthup+tedge} 0
+ {start+period} 0 {start+period+tedge} {vdd} {start+period+widthup} {vdd} {start+period+widthup+tedge} 0)
vdrive_up_b drive_up_b_src 0 dc {vdd*(1-upon)} pwl(0 {vdd}
+ {start+lagup} {vdd} {start+lagup+tedge} 0 {start+lagup+widthupb} 0 {start+lagup+widthupb+tedge} {vdd}
+ {start+lagup+period} {vdd} {start+lagup+period+tedge} 0 {start+lagup+period+widthupb} 0
+ {start+lagup+period+widthupb+tedge} {vdd})
vdrive_dn drive_dn_src 0 dc {vdd*downon} pwl(0 0
+ {start+2*period} 0 {start+2*period+tedge} {vdd} {start+2*period+widthdown} {vdd}
+ {start+2*period+widthdown+tedge} 0
+ {start+3*period} 0 {start+3*period+tedge} {vdd} {start+3*period+widthdown} {vdd}
+ {start+3*period+widthdown+tedge} 0)
vdrive_dn_b drive_dn_b_src 0 dc {vdd*(1-downon)} pwl(0 {vdd}
+ {start+lagdown+2*period} {vdd} {start+lagdown+2*period+tedge} 0 {start+lagdown+2*period+widthdownb} 0
+ {start+lagdown+2*period+widthdownb+tedge} {vdd}
+ {start+lagdown+3*period} {vdd} {start+lagdown+3*period+tedge} 0 {start+lagdown+3*period+widthdownb} 0
+ {start+lagdown+3*period+widthdownb+tedge} {vdd})
xbuf_drive_up drive_up_src 0 0 vdd vdd drive_up sky130_fd_sc_hd__buf_4
xbuf_drive_up_b drive_up_b_src 0 0 vdd vdd drive_up_b sky130_fd_sc_hd__buf_4
xbuf_drive_dn drive_dn_src 0 0 vdd vdd drive_dn sky130_fd_sc_hd__buf_4
xbuf_drive_dn_b drive_dn_b_src 0 0 vdd vdd drive_dn_b sky130_fd_sc_hd__buf_4

* OUTPUT HOLD FOR THE DC RUNS AND TRAINS
vhold_out hold_out 0 {vc}
rhold_out hold_out vctrl {drive ? 1m : 1T}

* WIRE LOADS BETWEEN BLOCKS
cw_ref ref 0 5f
cw_ref_pfd ref_pfd 0 5f
cw_fb fb 0 5f
cw_half half 0 5f
cw_quarter quarter 0 5f
cw_fb_quad fb_quad 0 5f
cw_up cp_up 0 5f
cw_up_b cp_up_b 0 5f
cw_dn cp_dn 0 5f
cw_dn_b cp_dn_b 0 5f
cw_ib ib 0 5f
cw_icp0 icp0 0 5f
cw_icp1 icp1 0 5f
cw_hold hold 0 5f
cw_pd pd 0 5f
cw_cp_out cp_out 0 5f
cw_vctrl vctrl 0 20f

* Both filter nodes start at the control voltage under test, so the filter still loads the pump.
* The DC runs start from the same voltages, because the filter's zero node has no DC path of its own.
.ic v(vctrl)={vc} v(xlf.zero)={vc}
.nodeset v(vctrl)={vc} v(xlf.zero)={vc}

* Both toggles start low, so the first skewed clock edge raises quarter and then fb.
.ic v(quarter)=0 v(xquarter.state)={vdd} v(fb)=0 v(xeighth.state)={vdd}

.control
set num_threads=1

* CYCLE AND SEARCH STATE, KEPT IN THE CONSTANT PLOT ACROSS RUNS
let period = 10e-9
let failed = 0
let vcnow = 0
let guess = 0
let step = 30e-12
let slope = 0
let centre = 0
let tries = 0
let skew1 = 0
let skew2 = 0
let inside = 0
let null = 0
let gain = 0
let idle = 0
let leak = 0
let iup = 0
let idown = 0
let onup = 0
let onupb = 0
let lagu = 0
let ondown = 0
let ondownb = 0
let lagd = 0
* The drivers' outputs fall about 28 ps later than they rise at tt, which starts the trims.
let drivers = 28e-12
let trimwu = -drivers
let trimwub = drivers
let trimlu = -drivers
let trimwd = -drivers
let trimwdb = drivers
let trimld = -drivers
let source = 0
let errors = vector(6)
let miss = 0
let attempt = 0
let share = 0
let supply = 0
let level = 0
let endestimate = 2*period - 1e-9
let endpair = 6*period - 1e-9
let endnull = 3*period - 1e-9
let endtrain = 4*period - 1e-9
let from1 = period - 1e-9
let to1 = 2*period - 1e-9
let from2 = 2*period - 1e-9
let to2 = 3*period - 1e-9
let from3 = 3*period - 1e-9
let from5 = 5*period - 1e-9
let to5 = 6*period - 1e-9
let ua_pfd = 0
let ua_cp = 0
let ua_bias = 0
let ua_lf = 0
alterparam period = $&period
echo mv vdd period null_s gain_a idle_a filter_a up_a down_a on_up_s on_down_s > pump_points.txt
echo mv nu_step_v nd_step_v > pump_levels.txt

foreach mv 500 700 900 1100 1300
  let vcnow = $mv/1000
  alterparam vc = $&vcnow

  * DC RUNS: UP ON, DOWN ON, OUTPUT HELD
  * The filter's own current at this vctrl is the hold current less the pump's.
  alterparam drive = 1
  alterparam upon = 1
  reset
  option klu
  op
  let iup = i(vsense)
  let leak = i(vhold_out) - i(vsense)
  alterparam upon = 0
  alterparam downon = 1
  reset
  option klu
  op
  let idown = i(vsense)
  alterparam downon = 0
  alterparam drive = 0

  * FIRST ESTIMATE, WIRED AS PLL_CORE
  * Only the first point needs one: cycle 1 at the guess, after a cycle at the same skew, stepped
  * by the pump's DC current. Later points start from the null of the point before.
  if slope = 0
    let slope = (idown - iup)/2
    alterparam sb = $&guess
    alterparam sc = $&guess
    reset
    option klu
    tran 5p $&endestimate 0 50p
    let vsup = 0
    meas tran vsup avg v(vdd) from=0.5n to=1n
    let midlevel = vsup/2
    let tr1 = -1
    let tf1 = -1
    let q1 = 1
    meas tran tr1 when v(ref_pfd)=$&midlevel rise=2
    meas tran tf1 when v(fb)=$&midlevel rise=2
    meas tran q1 integ i(vsense) from=$&from1 to=$&to1
    if tr1 < 0 | tf1 < 0 | abs(q1) > 1e-9
      let failed = 1
    end
    let q1 = q1 + leak*period
    let guess = guess - q1/slope
  end

  * GAIN FROM A PAIR OF SKEWS
  * Cycle 2 at the centre less the step and cycle 5 at the centre plus the step, each after two
  * cycles at the same skew, since a cycle remembers the one before and one cycle of settling read
  * the gain 9 % low. The pair is run again about its null while that lies more than a step outside.
  let centre = guess
  let tries = 0
  let inside = 0
  while inside = 0 & tries < 3 & failed = 0
    let tries = tries + 1
    let skew1 = centre - step
    let skew2 = centre + step
    alterparam sb = $&skew1
    alterparam sc = $&skew2
    reset
    option klu
    tran 5p $&endpair 0 50p
    let vsup = 0
    meas tran vsup avg v(vdd) from=0.5n to=1n
    let midlevel = vsup/2
    let tr1 = -1
    let tf1 = -1
    let tr2 = -1
    let tf2 = -1
    let q1 = 1
    let q2 = 1
    meas tran tr1 when v(ref_pfd)=$&midlevel rise=3
    meas tran tf1 when v(fb)=$&midlevel rise=3
    meas tran tr2 when v(ref_pfd)=$&midlevel rise=6
    meas tran tf2 when v(fb)=$&midlevel rise=6
    meas tran q1 integ i(vsense) from=$&from2 to=$&to2
    meas tran q2 integ i(vsense) from=$&from5 to=$&to5
    if tr1 < 0 | tf1 < 0 | tr2 < 0 | tf2 < 0 | abs(q1) > 1e-9 | abs(q2) > 1e-9
      let failed = 1
    end
    let q1 = q1 + leak*period
    let q2 = q2 + leak*period
    let slope = (q2 - q1)/((tf2 - tr2) - (tf1 - tr1))
    let share = -q1/(q2 - q1)
    let centre = skew1 + share*(skew2 - skew1)
    if share >= -0.5 & share <= 1.5
      let inside = 1
    end
  end
  if slope >= 0 | inside = 0
    let failed = 1
  end
  let gain = -slope

  * NULL
  * Three cycles at the pair's estimate, the last measured and stepped by the gain. The PFD's
  * gain changes where the up and down pulses cross, near the null, so the pair alone can miss it
  * by a few picoseconds.
  alterparam sb = $&centre
  alterparam sc = $&centre
  reset
  option klu
  tran 5p $&endnull 0 50p
  let vsup = 0
  meas tran vsup avg v(vdd) from=0.5n to=1n
  let midlevel = vsup/2
  let tr1 = -1
  let tf1 = -1
  let q1 = 1
  meas tran tr1 when v(ref_pfd)=$&midlevel rise=3
  meas tran tf1 when v(fb)=$&midlevel rise=3
  meas tran q1 integ i(vsense) from=$&from2 to=$&to2
  if tr1 < 0 | tf1 < 0 | abs(q1) > 1e-9
    let failed = 1
  end
  let q1 = q1 + leak*period
  let null = (tf1 - tr1) - q1/slope
  let guess = centre - q1/slope
  let supply = vsup
  let level = vsup/2

  * EDGES AT THE PUMP'S INPUTS IN THE MEASURED CYCLE
  let uprise = -1
  let upfall = -1
  let upbfall = -1
  let upbrise = -1
  let dnrise = -1
  let dnfall = -1
  let dnbfall = -1
  let dnbrise = -1
  meas tran uprise when v(cp_up)=$&midlevel rise=1 td=$&from2
  meas tran upfall when v(cp_up)=$&midlevel fall=1 td=$&from2
  meas tran upbfall when v(cp_up_b)=$&midlevel fall=1 td=$&from2
  meas tran upbrise when v(cp_up_b)=$&midlevel rise=1 td=$&from2
  meas tran dnrise when v(cp_dn)=$&midlevel rise=1 td=$&from2
  meas tran dnfall when v(cp_dn)=$&midlevel fall=1 td=$&from2
  meas tran dnbfall when v(cp_dn_b)=$&midlevel fall=1 td=$&from2
  meas tran dnbrise when v(cp_dn_b)=$&midlevel rise=1 td=$&from2
  if uprise < from2 | upfall < uprise | upbfall < from2 | upbrise < upbfall
    let failed = 1
  end
  if dnrise < from2 | dnfall < dnrise | dnbfall < from2 | dnbrise < dnbfall
    let failed = 1
  end
  let onup = upfall - uprise
  let onupb = upbrise - upbfall
  let lagu = upbfall - uprise
  let ondown = dnfall - dnrise
  let ondownb = dnbrise - dnbfall
  let lagd = dnbfall - dnrise

  * STEERING NODES, IDLE LESS ACTIVE
  * Each steering node's level 0.3 ns before its side's pulse at the pump's input, less its level
  * three quarters of the way through the pulse, where its switch has taken the current.
  let at_idle = uprise - 0.3e-9
  let at_active = uprise + 0.75*onup
  let nuidle = 0
  let nuactive = 0
  meas tran nuidle find v(xcp.nu) at=$&at_idle
  meas tran nuactive find v(xcp.nu) at=$&at_active
  let at_idle = dnrise - 0.3e-9
  let at_active = dnrise + 0.75*ondown
  let ndidle = 0
  let ndactive = 0
  meas tran ndidle find v(xcp.nd) at=$&at_idle
  meas tran ndactive find v(xcp.nd) at=$&at_active
  let nustep = nuidle - nuactive
  let ndstep = ndidle - ndactive
  echo $mv $&nustep $&ndstep >> pump_levels.txt

  if $mv = 900
    let ipfd = 1
    let icp = 1
    let ibias = 1
    let ilf = 1
    meas tran ipfd avg i(vdd_pfd) from=$&from2 to=$&to2
    meas tran icp avg i(vdd_cp) from=$&from2 to=$&to2
    meas tran ibias avg i(vdd_bias) from=$&from2 to=$&to2
    meas tran ilf avg i(vdd_lf) from=$&from2 to=$&to2
    let ua_pfd = -ipfd*1e6
    let ua_cp = -icp*1e6
    let ua_bias = -ibias*1e6
    let ua_lf = -ilf*1e6
  end

  * WINDOWS AT THE SWITCHES, ZERO SKEW
  * One run with the reference and feedback edges together at the PFD's inputs: the null run's skew
  * moves one for one with the clock source's, so its clock is moved by the skew it measured. Each
  * switch gate's on-time in cycle 2 is read at half its own swing in that cycle: gu and gsu for the
  * up side, gd and gsd for the down.
  if $mv = 900
    let zero = centre - (tf1 - tr1)
    alterparam sb = $&zero
    alterparam sc = $&zero
    reset
    option klu
    tran 5p $&endnull 0 50p
    let gates = vector(4)
    let k = 0
    foreach gate gu gsu gd gsd
      let top = 0
      let bottom = 0
      meas tran top max v(xcp.$gate) from=$&from2 to=$&to2
      meas tran bottom min v(xcp.$gate) from=$&from2 to=$&to2
      let gatelevel = (top + bottom)/2
      let grise = -1
      let gfall = -1
      meas tran grise when v(xcp.$gate)=$&gatelevel rise=1 td=$&from2
      meas tran gfall when v(xcp.$gate)=$&gatelevel fall=1 td=$&from2
      if grise < from2 | gfall < from2
        let failed = 1
      end
      let gates[k] = abs(gfall - grise)
      let k = k + 1
    end
    echo on_gu_s on_gsu_s on_gd_s on_gsd_s > pump_windows.txt
    let ongu = gates[0]
    let ongsu = gates[1]
    let ongd = gates[2]
    let ongsd = gates[3]
    echo $&ongu $&ongsu $&ongd $&ongsd >> pump_windows.txt
  end

  * PULSE TRAINS WITH THE NULL'S EDGES, OUTPUT HELD
  * The clocks stop with the PFD and divider, so they cost no time steps. The drivers' rising and
  * falling delays differ, so each source edge is trimmed until the edges at the pump's inputs
  * match the null's within 3 ps, and the trims carry over to the next point. The operating point
  * at the start of the run has the pump idle and gives its idle current.
  alterparam drive = 1
  let attempt = 0
  let miss = 1
  while miss > 3e-12 & attempt < 4 & failed = 0
    let attempt = attempt + 1
    let source = onup + trimwu
    alterparam widthup = $&source
    let source = onupb + trimwub
    alterparam widthupb = $&source
    let source = lagu + trimlu
    alterparam lagup = $&source
    let source = ondown + trimwd
    alterparam widthdown = $&source
    let source = ondownb + trimwdb
    alterparam widthdownb = $&source
    let source = lagd + trimld
    alterparam lagdown = $&source
    reset
    option klu
    tran 5p $&endtrain 0 50p
    let uprise = -1
    let upfall = -1
    let upbfall = -1
    let upbrise = -1
    let dnrise = -1
    let dnfall = -1
    let dnbfall = -1
    let dnbrise = -1
    meas tran uprise when v(cp_up)=$&level rise=1 td=$&from1
    meas tran upfall when v(cp_up)=$&level fall=1 td=$&from1
    meas tran upbfall when v(cp_up_b)=$&level fall=1 td=$&from1
    meas tran upbrise when v(cp_up_b)=$&level rise=1 td=$&from1
    meas tran dnrise when v(cp_dn)=$&level rise=1 td=$&from3
    meas tran dnfall when v(cp_dn)=$&level fall=1 td=$&from3
    meas tran dnbfall when v(cp_dn_b)=$&level fall=1 td=$&from3
    meas tran dnbrise when v(cp_dn_b)=$&level rise=1 td=$&from3
    if uprise < from1 | upfall < uprise | upbfall < from1 | upbrise < upbfall
      let failed = 1
    end
    if dnrise < from3 | dnfall < dnrise | dnbfall < from3 | dnbrise < dnbfall
      let failed = 1
    end
    let errors[0] = upfall - uprise - onup
    let errors[1] = upbrise - upbfall - onupb
    let errors[2] = upbfall - uprise - lagu
    let errors[3] = dnfall - dnrise - ondown
    let errors[4] = dnbrise - dnbfall - ondownb
    let errors[5] = dnbfall - dnrise - lagd
    let trimwu = trimwu - errors[0]
    let trimwub = trimwub - errors[1]
    let trimlu = trimlu - errors[2]
    let trimwd = trimwd - errors[3]
    let trimwdb = trimwdb - errors[4]
    let trimld = trimld - errors[5]
    let miss = vecmax(abs(errors))
  end
  if miss > 3e-12
    let failed = 1
  end
  let idle = i(vsense)[0]
  set wr_singlescale
  set wr_vecnames
  wrdata pump_{$mv}mv.txt i(vsense) v(cp_up) v(cp_dn)
  alterparam drive = 0

  echo $mv $&supply $&period $&null $&gain $&idle $&leak $&iup $&idown $&onup $&ondown >> pump_points.txt
end

* FIGURES OF THE SUPPLIES
* The pump's own figures come from the post script, from pump_points.txt and the trains.
if failed = 0
  echo "pfd_current_ua = $&ua_pfd"
  echo "pump_current_ua = $&ua_cp"
  echo "bias_current_ua = $&ua_bias"
  echo "filter_current_ua = $&ua_lf"
else
  echo "pump bench: a measure or the null search failed, so no figure is printed"
  echo failed > pump_failed.txt
end
.endc
.end
