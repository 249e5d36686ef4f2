vco tuning testbench

.include cells/ring.spice
.option method=trap

* The ring's operating point needs gmin stepping at every vctrl, so the
* direct Newton attempt is skipped and the bias is given a starting point.
.option noopiter
.nodeset v(xring.vbn)=0.95 v(xring.xbias.aout)=0.75

* SUPPLIES
vring vdd_ring 0 {vdd}
vconvert vdd_convert 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CONTROL VOLTAGE
vtune tune 0 0.8
rfilter tune vctrl 1.3k
cfilter vctrl 0 15p

* BAND CODE
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
xband2 band2_source 0 0 vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_2
xband1 band1_source 0 0 vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_2
xband0 band0_source 0 0 vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_2

* RING, CONVERTERS AND THEIR LOADS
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

* HOLD PRESET
* A loop filter on the ring's supply gives the measured preset. It is held only in its own run,
* with the ring powered down, and stays idle through the ring runs.
vpd pd_source 0 {vdd}
vhold hold_source 0 {vdd}
xpd pd_source 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xhold hold_source 0 0 vdd_logic vdd_logic hold sky130_fd_sc_hd__buf_2
xpreset vdd_ring 0 vpreset hold loop_filter
cw_vpreset vpreset 0 20f
.ic v(vpreset)={vdd} v(xpreset.zero)={vdd}

* INITIAL STATE
* Each run starts from a running ring's phases (45 degrees a stage) so that
* its time steps go to the steady cycle. Start-up is covered by ring_start.
.ic v(o1p)={vdd} v(o1n)={vdd-0.6} v(o2p)={vdd-0.09} v(o2n)={vdd-0.51}
.ic v(o3p)={vdd-0.3} v(o3n)={vdd-0.3} v(o4p)={vdd-0.51} v(o4n)={vdd-0.09}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* PRESET, FROM VDD AS AT A COLD START
* This run comes first and has no operating point of its own, because an operating point with the
* filter idle leaves its nodes floating, with no DC path to set them.
tran 5n 3u 0 5n
let supply_value = v(vdd_logic)[0]
set supply = $&supply_value
wrdata vco_preset.txt v(vpreset)
let preset_value = v(vpreset)[length(v(vpreset)) - 1]
set preset = $&preset_value
let above = ceil((preset_value - 0.5)/0.1 - 1e-6) + 1
if above > 9
  let above = 9
end
set slot = $&above
alter vpd dc = 0
alter vhold dc = 0
destroy all

* PERIOD GUESSES
* Each run takes 34 steps a guessed period and lasts 7.5 guessed periods. 34
* steps put the frequency within 0.4 % of a 100-step run and keep the sweep
* near its CPU budget. A band starts from the previous band's period at 0.5 V,
* scaled by its added capacitance. Each later vctrl step uses the period growth
* that the previous band showed on that step (band 0 uses typical values),
* corrected by how far this band's last step strayed from it. Vectors do not
* outlive a run's plot, so this state is kept in variables.
set band_start = 0.45e-9
set reference = ( 1.11 1.14 1.19 1.24 1.3 1.39 1.51 1.68 )
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band/4)
  let bit1 = floor($band/2) - 2*bit2
  let bit0 = $band - 2*floor($band/2)
  let level2 = bit2*$supply
  let level1 = bit1*$supply
  let level0 = bit0*$supply
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0

  set guess = $band_start
  set correction = 1
  set last = 0
  set observed = ( )
  set step = 0
  set periods = ( )

  * The last pass, marked 0, runs at the preset from the period of the grid point just above it.
  foreach mv 500 600 700 800 900 1000 1100 1200 1300 0
    if $mv = 0
      alter vtune dc = $preset
      set guess = $periods[$slot]
    else
      let tune = $mv/1000
      alter vtune dc = $&tune
      if $step > 0
        let expected = $reference[$step]
        let next_guess = $last*expected*$correction
        set guess = $&next_guess
      end
    end

    * RUN WITH RETRIES
    * A try with fewer than seven rising edges, or with fewer than 24 steps a
    * cycle, is run again from the period it showed or longer.
    set attempt = 0
    set done = 0
    while $done = 0
      let period_guess = $guess
      let tstep = period_guess/34
      let tstop = 7.5*period_guess
      tran $&tstep $&tstop 0 $&tstep

      let period_guess = $guess
      let swing = v(o1p) - v(o1n)

      * Edges are counted before any meas, because a meas that finds nothing
      * voids the run. The initial state has a positive swing, so the count
      * and meas agree on the first edge.
      let positive = swing gt 0
      let points = length(positive)
      let rising = positive[1,points-1] - positive[0,points-2]
      let count = mean(rising gt 0.5)*(points-1)
      let edge2 = -1
      let edge3 = -1
      let edge4 = -1
      let edge7 = -1
      if count > 6.5
        meas tran edge4 when swing=0 rise=4
        meas tran edge7 when swing=0 rise=7
      else
        if count > 2.5
          meas tran edge2 when swing=0 rise=2
          meas tran edge3 when swing=0 rise=3
        end
      end
      let tries = $attempt + 1
      set attempt = $&tries
      let good = 0
      if edge7 > 0
        let period = (edge7 - edge4)/3
        if period > 0.7*period_guess
          let good = 1
        end
      else
        if edge3 > 0
          let period = edge3 - edge2
        else
          let period = 4*period_guess
        end
      end

      if good = 1
        set done = 1
        set period_found = $&period
      else
        * A ring that starts slowly shows short early periods, so a retry that
        * lacked edges is at least 1.4 times longer than the try before. A ring
        * that gave all its edges but ran faster than the guess is run again
        * from the period it showed.
        if edge7 < 0
          if period < 1.4*period_guess
            let period = 1.4*period_guess
          end
        end
        set guess = $&period
        if $attempt >= 3
          set done = 2
        end
      end
    end

    if $mv = 0
      wrdata vco_band{$band}_hold.txt v(o1p) v(o1n) v(d1) i(vring) i(vconvert)
      if $done = 2
        echo "band $band at the preset: fewer than seven rising edges after $attempt tries"
      end
      destroy all
      continue
    end
    wrdata vco_band{$band}_{$mv}mv.txt v(o1p) v(o1n) v(d1) i(vring) i(vconvert)

    * GROWTH RECORD
    if $done = 1
      if $step > 0
        let growth = $period_found/$last
        let expected = $reference[$step]
        let stray = growth/expected
        set correction = $&stray
        set observed = ( $observed $&growth )
      else
        set band_start = $period_found
      end
      set last = $period_found
    else
      echo "band $band at $mv mV: fewer than seven rising edges after $attempt tries"
      if $step > 0
        set observed = ( $observed $reference[$step] )
      end
      let next_last = 4*$guess
      set last = $&next_last
    end
    set periods = ( $periods $last )
    let next_step = $step + 1
    set step = $&next_step
    destroy all
  end

  set reference = ( $observed )
  let band_next = $band_start*(1 + 0.9*($band + 1))/(1 + 0.9*$band)
  set band_start = $&band_next
end
.endc

.end
