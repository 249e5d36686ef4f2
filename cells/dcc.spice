.subckt dcc vdd vss in code5 code4 code3 code2 code1 code0 out

* REFERENCE
xrref vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 44 kOhm, about 28 uA
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ 32 unit fingers, so a unit carries under 1 uA

* STEERED WEIGHTS
* Every weight is built from the same 4 um finger, so the binary ratios hold to the matching of
* the fingers. Each weight is always on and only its destination changes, which keeps the
* reference undisturbed when the code moves. A higher code speeds the pull-up and slows the
* pull-down, so it raises the duty.
xmbaseu up ref vss vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ 24 units of floor current, sets the trim range
xmbased down ref vss vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ same floor on the pull-down side
xmw0 w0 ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, l=2 for matching
xmw1 w1 ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units
xmw2 w2 ref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units
xmw3 w3 ref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight units
xmw4 w4 ref vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ sixteen units
xmw5 w5 ref vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ 32 units, code5
xmup0 up code0 w0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a set bit steers its weight to the pull-up side
xmdn0 down code0 w0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a clear bit steers it to the pull-down side, low vt to pass near 1 V
xmup1 up code1 w1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only, the weight sets the current
xmdn1 down code1 w1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only
xmup2 up code2 w2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xmdn2 down code2 w2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only
xmup3 up code3 w3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled from bit 3 up so the weight stays saturated
xmdn3 down code3 w3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled from bit 3 up, the lvt switch has only 0.8 V of gate drive at ss and -40 C
xmup4 up code4 w4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ scaled
xmdn4 down code4 w4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ scaled
xmup5 up code5 w5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ scaled
xmdn5 down code5 w5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ scaled

* MIRRORS
xmdiou up up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt keeps up near 1 V for the switches
xmdiod down down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmdiou
xmcopy vbn down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the pull-down current into the nmos diode
xmdion vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sixth of xmns
xcup up vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against kicks from the starved stage
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same on the nmos bias

* INPUT
xmni drv in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the d2s
xmpi drv in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xmni for equal edges

* STARVED STAGE
xmps sp up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six times xmdiou, about 300 uA at mid code
xmpt ramp drv sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, wide enough not to limit the current
xmnt ramp drv sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wide enough not to limit the current
xmns sn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six times xmdion
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 $ 23 fF, sets the slope and so the trim gain

* SLICER AND DRIVER
* The detector averages the area of clk_out while the duty is read at mid-supply crossings, so
* both output edges must be fast and of the same shape.
xmns3 pre ramp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak against xmps3, so the slicer trips above mid supply and code 32 sits near 50 %
xmps3 pre ramp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the output stage in about 40 ps
xmno out pre vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 60 ps edges into clkbuf_16, 50 fF and the detector
xmpo out pre vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ four times xmno so both edges have the same shape

* WIRING
cw_ref ref vss 1f
cw_up up vss 1f
cw_down down vss 1f
cw_vbn vbn vss 1f
cw_w0 w0 vss 1f
cw_w1 w1 vss 1f
cw_w2 w2 vss 1f
cw_w3 w3 vss 1f
cw_w4 w4 vss 1f
cw_w5 w5 vss 1f
cw_drv drv vss 1f
cw_sp sp vss 1f
cw_sn sn vss 1f
cw_ramp ramp vss 1f
cw_pre pre vss 1f

.ends dcc
