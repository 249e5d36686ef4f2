ring start-up and power-down testbench

.include cells/ring.spice
.option method=trap
.param vhold=0.8 code=7 scale=1

* SUPPLIES
* The ring's supply ramps from zero so that it starts from its power-up state.
vring vdd_ring 0 pwl(0 0 20n {vdd})
vconvert vdd_convert 0 pwl(0 0 20n {vdd})
vlogic vdd_logic 0 {vdd}
vhalf half 0 {vdd/2}

* CONTROL VOLTAGE
vhold hold 0 {vhold}
rfilter hold vctrl 1.3k
cfilter vctrl 0 15p

* POWER-DOWN AND BAND CODE
* pd is low through the supply ramp, high from 100 to 150 ns, then low again.
* Slow cases stretch the schedule by scale.
vpd pd_source 0 pwl(0 0 {100n*scale} 0 {100n*scale+0.1n} {vdd} {150n*scale} {vdd} {150n*scale+0.1n} 0)
xpd pd_source 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
vband2 band2_source 0 {vdd*floor(code/4)}
vband1 band1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband0 band0_source 0 {vdd*(code-2*floor(code/2))}
xband2 band2_source 0 0 vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_2
xband1 band1_source 0 0 vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_2
xband0 band0_source 0 0 vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_2

* RING AND LOADS
xring vdd_ring 0 pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n ring
xd1 vdd_convert 0 o1p o1n d1 d2s
xd2 vdd_convert 0 o2p o2n d2 d2s
xd3 vdd_convert 0 o3p o3n d3 d2s
xd4 vdd_convert 0 o4p o4n d4 d2s
xl1 d1 0 0 vdd_logic vdd_logic l1 sky130_fd_sc_hd__inv_2
xl2 d2 0 0 vdd_logic vdd_logic l2 sky130_fd_sc_hd__inv_2
xl3 d3 0 0 vdd_logic vdd_logic l3 sky130_fd_sc_hd__inv_2
xl4 d4 0 0 vdd_logic vdd_logic l4 sky130_fd_sc_hd__inv_2
cw_d1 d1 0 5f
cw_d2 d2 0 5f
cw_d3 d3 0 5f
cw_d4 d4 0 5f

.control
set num_threads=1

* The slowest and fastest bands at vhold, the fastest at vctrl 0.5 V and the
* slowest at vctrl 1.3 V, each with no initial condition on the ring.
foreach case 1 2 3 4
  if $case = 1
    set name = band7_800mv
    alterparam code=7
    alterparam vhold=0.8
    alterparam scale=2
  end
  if $case = 2
    set name = band0_800mv
    alterparam code=0
    alterparam vhold=0.8
    alterparam scale=1
  end
  if $case = 3
    set name = band0_500mv
    alterparam code=0
    alterparam vhold=0.5
    alterparam scale=1
  end
  if $case = 4
    set name = band7_1300mv
    alterparam code=7
    alterparam vhold=1.3
    alterparam scale=8
  end
  reset

  set stretch = 1
  if $case = 1
    set stretch = 2
  end
  if $case = 4
    set stretch = 8
  end
  let tmax = 37e-12*$stretch
  let tstop = 251e-9*$stretch
  tran $&tmax $&tstop 0 $&tmax

  * Vectors made before the run belong to the previous plot.
  let tstop = 251e-9*$stretch
  let pd_on = 100e-9*$stretch
  let settle = 120e-9*$stretch
  let pd_off = 150e-9*$stretch
  let late = 230e-9*$stretch

  let swing = v(o1p) - v(o1n)
  let ok = 1
  let up_edge = -1
  let restart_edge = -1
  let converted = v(d1) gt v(half)
  let points = length(converted)
  let rising = converted[1,points-1] - converted[0,points-2]
  let after = time[1,points-1]
  let early = (after gt 20e-9)*(after lt pd_on)*rising
  let later = (after gt pd_off)*rising
  let early_count = mean(early gt 0.5)*(points-1)
  let later_count = mean(later gt 0.5)*(points-1)

  * A meas that finds nothing voids the run, so edges are counted first.
  * Converter edges during the supply ramp are not counted.
  if early_count > 3.5
    meas tran up_edge when v(d1)=v(half) rise=4 from=20n
  else
    let ok = 0
  end
  if later_count > 3.5
    meas tran restart_edge when v(d1)=v(half) rise=4 from=$&pd_off
  else
    let ok = 0
  end
  meas tran off_swing max swing from=$&settle to=$&pd_off
  meas tran off_low min swing from=$&settle to=$&pd_off
  meas tran off_current avg i(vring) from=$&settle to=$&pd_off
  meas tran on_swing max swing from=$&late to=$&tstop

  if ok = 1
    let start_power_up_ns = up_edge*1e9
    let start_pd_release_ns = (restart_edge - pd_off)*1e9
    let pd_swing_mv = 1000*max(abs(off_swing), abs(off_low))
    let pd_current_ua = -1e6*off_current
    let run_swing_mv = 1000*on_swing
    echo "start_power_up_{$name}_ns = $&start_power_up_ns"
    echo "start_pd_release_{$name}_ns = $&start_pd_release_ns"
    echo "pd_swing_{$name}_mv = $&pd_swing_mv"
    echo "pd_current_{$name}_ua = $&pd_current_ua"
    echo "run_swing_{$name}_mv = $&run_swing_mv"
  else
    echo "ERROR: the ring did not start for $name within the run"
  end
  destroy all
end
.endc

.end
