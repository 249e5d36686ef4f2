.subckt pfd vdd vss ref fb up up_b dn dn_b

* INPUT BUFFERS
* Both inputs are squared by equal inverter pairs, so an input's own edge rate reaches the
* evaluating pair only through the first inverter. In the loop both inputs carry the divider's
* output edge: fb_clk from the divider, and the reference through div_replica.
xpiu1 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load on the divider
xniu1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
xpiu2 refi ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge into the doubled evaluating stage
xniu2 refi ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet
xpid1 fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpiu1
xnid1 fb_b fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xniu1
xpid2 fbi fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpiu2
xnid2 fbi fb_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xniu2

* REFERENCE SIDE
xpa1u pau refi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges a while the input is low; twice the first size, for matching
xpa2u au rst pau vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the precharge, blocks it during reset
xnau au rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges a on reset; it starts the pulse's end, so sized for matching
xpbu bu au vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores b after reset, ends the pulse; sized for matching
xnb1u bu refi nbu vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluates on the rising input edge, starts the pulse; twice the first size, for matching
xnb2u nbu au vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enables evaluation while a is high
* OUTPUTS
* Each of the four outputs has the same inverter and carries the same pump load, and the
* complement comes from b through an inverter of its own, so no output loads another.
xpo1u up bu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output inverter, one of four equal ones
xno1u up bu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter
xppu pu bu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverts b for the complement; as the output inverter, so the complement lags by one stage of the same kind
xnpu pu bu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the output inverter
xpo2u up_b pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement output inverter, one of four equal ones
xno2u up_b pu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement output inverter

* FEEDBACK SIDE
xpa1d pad fbi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges a while the input is low; twice the first size, for matching
xpa2d ad rst pad vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the precharge, blocks it during reset
xnad ad rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges a on reset; it starts the pulse's end, so sized for matching
xpbd bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores b after reset, ends the pulse; sized for matching
xnb1d bd fbi nbd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluates on the rising input edge, starts the pulse; twice the first size, for matching
xnb2d nbd ad vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enables evaluation while a is high
* OUTPUTS
* Each of the four outputs has the same inverter and carries the same pump load, and the
* complement comes from b through an inverter of its own, so no output loads another.
xpo1d dn bd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output inverter, one of four equal ones
xno1d dn bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter
xppd pd bd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverts b for the complement; as the output inverter, so the complement lags by one stage of the same kind
xnpd pd bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the output inverter
xpo2d dn_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement output inverter, one of four equal ones
xno2d dn_b pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement output inverter

* RESET
xpr1 pr bu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the reset NOR
xpr2 r0 bd pr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the reset NOR
xnr1 r0 bu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset NOR pull-down
xnr2 r0 bd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset NOR pull-down
xpdl0 r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the reset pulse
xndl0 r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the reset pulse
xpdl1 rst r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the reset pulse
xndl1 rst r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the reset pulse

* WIRE LOADS
cw_ref_b ref_b vss 1f
cw_refi refi vss 1f
cw_fb_b fb_b vss 1f
cw_fbi fbi vss 1f
cw_pau pau vss 1f
cw_au au vss 1f
cw_bu bu vss 1f
cw_pu pu vss 1f
cw_nbu nbu vss 1f
cw_pad pad vss 1f
cw_ad ad vss 1f
cw_bd bd vss 1f
cw_pd pd vss 1f
cw_nbd nbd vss 1f
cw_pr pr vss 1f
cw_r0 r0 vss 1f
cw_r1 r1 vss 1f
cw_rst rst vss 1f
.ends pfd
