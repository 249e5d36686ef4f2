comparator block bench: offset and decision with swap

* SUPPLIES
vdd vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* INPUTS
* inp ramps 10 mV either side of mid supply over 100 decisions, through the averager's own
* impedance, while inn sits at mid supply behind the divider's impedance. A flip is placed
* midway between the input differences at the deciding clock edge and the one before.
vramp ramp_src 0 pwl(0 {vdd/2-0.01} 8u {vdd/2+0.01})
rinp ramp_src inp 200k
cinp inp 0 100f
vhalf half_src 0 {vdd/2}
rinn half_src inn 14k
cinn inn 0 200f

* CONTROL
vclk clk_src 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vswap swap_src 0 0
xswap swap_src 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xcmp vdd_cmp 0 inp inn swap clk out comparator

* LOAD
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2
cw_out out 0 5f

.option method=trap

* The latch regenerates in well under a nanosecond, so the step is held to 50 ps. With 1 ns steps
* the mismatched latches decided at random several millivolts from their threshold.
.control
set num_threads=1
op
set supply = "$&v(vdd)"
setplot const
destroy all
let supply = $supply
let crossing = vector(2)
let delay = vector(2)
let current = vector(2)
let bad = 0
let pass = 0
while pass < 2
  let level = supply*pass
  alter vswap dc = $&level
  tran 50p 8.1u 0 50p
  let difference = v(inp) - v(inn)
  if const.pass eq 0
    meas tran flip when v(out)=$&const.supply/2 rise=1 td=100n
  else
    meas tran flip when v(out)=$&const.supply/2 fall=1 td=100n
  end
  let window = flip - 80n
  meas tran clock_edge when v(clk)=$&const.supply/2 rise=1 td=$&window
  let previous_edge = clock_edge - 80n
  meas tran after find difference at=$&clock_edge
  meas tran before find difference at=$&previous_edge
  meas tran supply_current avg i(vcmp) from=0 to=8u
  let ok = (flip gt 100n) and (flip lt 8u) and (clock_edge lt flip) and (flip - clock_edge lt 40n)
  let const.bad = const.bad + (ok eq 0)
  let const.crossing[const.pass] = 500*(after + before)
  let const.delay[const.pass] = 1e9*(flip - clock_edge)
  let const.current[const.pass] = supply_current
  destroy all
  let const.pass = const.pass + 1
end
if bad eq 0
  let flip_mv = crossing[0]
  let flip_swapped_mv = crossing[1]
  let offset_mv = (crossing[1] - crossing[0])/2
  let residual_mv = (crossing[0] + crossing[1])/2
  let decision_ns = maximum(delay)
  let power_uw = -1e6*supply*mean(current)
  print flip_mv flip_swapped_mv offset_mv residual_mv decision_ns power_uw
else
  echo "comparator bench: no clean flip in one of the ramps, no figures"
end
.endc
.end
