.subckt d2s vdd vss inp inn out

* INPUT PAIR
* The output is taken from a separate mirrored branch, because the pair's own
* drains cannot swing below its source at the ring's 1.5 V common mode.
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on the ring, steers fully on a 0.45 V swing
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm1
xm9 tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate at vdd, so the current follows the ring's common mode
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode keeps the pair out of triode at 1.71 V
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm3

* OUTPUT BRANCH
xm5 amp d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xm3 for slew
xm6 nd d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm4
xm7 nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small diode for a fast mirror pole
xm8 amp nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice xm7, matches the pull-up of xm5

* OUTPUT INVERTERS
xm10 mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point near mid-supply
xm11 mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xm10
xm12 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a kit inverter and 5 fF of wire
xm13 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xm12

* WIRE LOADS
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_amp amp vss 1f
cw_nd nd vss 1f
cw_tail tail vss 1f
cw_mid mid vss 1f

.ends d2s
