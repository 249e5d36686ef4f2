bias block bench: pump reference current, start-up from a supply ramp and power-down

.option method=trap reltol=1e-4

* SUPPLY RAMPS UP OVER 200 NS, POWER-DOWN IS RELEASED AT 2 US
vvdd vdd 0 pwl(0 0 200n {vdd})
vpd_src pd_src 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_4

* BIAS LOADED BY THE PUMP REFERENCE INPUT
vlow low 0 0
xbias vdd 0 pd ib bias
vmeas ib ib_cp 0
xcp vdd 0 ib_cp low vdd low vdd low vdd low out charge_pump
vout out 0 0.9

.control
set num_threads=1
tran 1n 3u 0 2n
let ib = i(vmeas)
let ion = -1
let ipd = -1
let irel = -1
meas tran ion avg ib from=0.9u to=1u
meas tran ipd avg ib from=1.9u to=2u
meas tran irel avg ib from=2.9u to=3u
let t_rel = -1
let level = 0.9*ion
meas tran t_rel when ib=$&level rise=1 td=2u

* START-UP ENDS WHEN IB LAST ENTERS A 5 % BAND BEFORE POWER-DOWN
let t = time
let t_ramp = -1
let n = length(t)
let j = 0
while j < n
  if t[j] < 1u
    if abs(ib[j] - ion) > 0.05*ion
      let t_ramp = t[j]
    end
  end
  let j = j + 1
end
if ion < 0 | ipd < -1e-9 | irel < 0 | t_ramp < 0 | t_rel < 2u
  echo "bias bench: a measure failed, so no figure is printed"
else
  let ib_ua = ion*1e6
  let pd_na = ipd*1e9
  let rel_ua = irel*1e6
  let start_ns = t_ramp*1e9
  let release_ns = (t_rel - 2u)*1e9
  echo "ib_cp_ua = $&ib_ua"
  echo "ib_cp_after_pd_ua = $&rel_ua"
  echo "ib_cp_in_pd_na = $&pd_na"
  echo "startup_from_ramp_ns = $&start_ns"
  echo "startup_from_pd_ns = $&release_ns"
end
.endc
.end
