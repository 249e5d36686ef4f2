.subckt tspc_div2 vdd vss clk q qb

* Every dynamic node has a weak keeper. With a 40 MHz input the last stage of the
* divider runs at 10 MHz, and its nodes must hold for 50 ns at 125 C on fast devices.

* INPUT STAGE
xmp1 stack1 state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair charges first inside half a 1.6 GHz cycle at ss
xmp2 first clk stack1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmp1
xmn3 first state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, half the pull-up width
* The keeper of first returns to the foot of the evaluate pair, so it can act only while clk is high.
xmn4 first second stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long so xmp1 and xmp2 win

* PRECHARGED STAGE
xmp5 second clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges second in the low half cycle
xmn6 second first stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate pair, discharges second early in the high half
xmn7 stack2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmn6
xmp8 second state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long so xmn6 and xmn7 win

* OUTPUT STAGE
xmp9 state second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives state, its keeper and the output inverter
xmn10 state second stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, about the pull-up strength
xmn11 stack3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmn10
xmp12 state q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long so xmn10 and xmn11 win
xmn12 state q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long so xmp9 wins

* OUTPUT BUFFERS
xmp13 q state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edges into the next stage and the PFD, which reads a slow edge late
xmn13 q state vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmp13
xmp14 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ qb carries a wire at most
xmn14 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xmp14

* WIRE LOADS
cw_first first vss 1f
cw_second second vss 1f
cw_state state vss 1f
cw_stack1 stack1 vss 1f
cw_stack2 stack2 vss 1f
cw_stack3 stack3 vss 1f
.ends tspc_div2
