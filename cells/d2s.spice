.subckt d2s vdd vss inp inn out

* TAIL BIAS
* The tail current comes from a resistor and a mirror, not from the ring's common mode. With its
* gate at vdd the tail followed the common mode, and from vctrl 1.1 V up it drove the pair into
* triode and moved the trip point by up to 36 mV.
xrb vdd nb vss sky130_fd_pr__res_xhigh_po w=0.7 l=40 $ about 120 kOhm for 8 uA, twice the minimum width for matching between converters
xmbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the tail, long for matching
xm9 tail nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight fingers of xmbd, 55 to 88 uA over the corners

* INPUT PAIR
* The output is taken from a separate mirrored branch, because the pair's own
* drains cannot swing below its source at the ring's 1.5 V common mode.
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the minimum length, a third less offset for twice the gate load on the ring
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm1
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode keeps the pair saturated at 1.6 V common mode and 1.71 V
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm3

* OUTPUT BRANCH
* Both sides copy their diode twice over, so amp is pulled up and down by equal currents and d1
* and d2 carry equal loads. With the inputs equal, amp rests at the level of nd.
xm5 amp d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two fingers of xm3
xm6 nd d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xm5
xm7 nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 for matching, the minimum length nearly doubled the offset
xm8 amp nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to xm7, so the pull-down matches xm5

* OUTPUT INVERTERS
xm10 mid amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt like xm5, so the trip point follows nd at every corner; its width centres the duty at the fastest band
xm11 mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on amp
xm12 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a kit inverter and 5 fF of wire
xm13 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xm12

* WIRE LOADS
cw_nb nb vss 1f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_amp amp vss 1f
cw_nd nd vss 1f
cw_tail tail vss 1f
cw_mid mid vss 1f

.ends d2s
