divider testbench

.include cells/divider.spice
.option method=trap
.param fin=800

* SUPPLIES
vdivider vdd_divider 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CLOCK INPUT
vsource source 0 pulse(0 {vdd} 0 100p 100p {0.5e-6/fin-100p} {1e-6/fin})
xdrive source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

* DIVIDER AND ITS LOADS
xdut vdd_divider 0 clk fb_clk fb_quad divider
xpfd fb_clk 0 0 vdd_logic vdd_logic pfd_in sky130_fd_sc_hd__inv_1
xlock fb_quad 0 0 vdd_logic vdd_logic lock_in sky130_fd_sc_hd__inv_1
cw_clk clk 0 5f
cw_fb_clk fb_clk 0 5f
cw_fb_quad fb_quad 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Each frequency starts from the operating point, so the dividers come up from their power-up state.
foreach f 1600 800 400 300 100 40
  alterparam fin=$f
  reset
  let period = 1e-6/$f
  let tstep = period/50
  let tstop = 60*period
  tran $&tstep $&tstop 0 $&tstep
  wrdata divider_{$f}.txt v(clk) v(fb_clk) v(fb_quad) i(vdivider)
end
.endc

.end
