.subckt div_replica vdd vss in out

* The reference reaches the PFD through this copy of the divider's last output stage, so that the
* PFD's two inputs rise with the same edge: the last toggle's state node falling through its series
* pull-down as its clock rises, its output inverter, and the loads that the divider's output carries.
* Every device copies the one named beside it in tspc_div2 or the retimer.

* STATE NODE
xmp9 state in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ xmp9 of tspc_div2
xmn10 state vdd stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xmn10, whose gate (second) is high before the rising clock edge
xmn11 stack in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xmn11, the device that the clock edge turns on
xmp12 state out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper xmp12
xmn12 state out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper xmn12

* OUTPUT
xmp13 out state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xmp13
xmn13 out state vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xmn13

* LOADS ON THE OUTPUT, AS ON FB_CLK
xmp14 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the qb inverter, xmp14
xmn14 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ xmn14
xmp3 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate of the retimer's data input, xmp3
xmn3 vss out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ xmn3

* WIRE LOADS
* The port net out takes its wire from the parent, as fb_clk does.
cw_state state vss 1f
cw_stack stack vss 1f
.ends div_replica
