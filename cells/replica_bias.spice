.subckt replica_bias vdd vss pd vctrl vbn

* POWER-DOWN INVERTER
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate

* AMPLIFIER BIAS
* A resistor sets the amplifier current, so the amplifier cannot rest at
* zero current and the loop always leaves the state vbn = 0.
xmbs rtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the bias resistor in power-down
xrb rtop nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=40 $ 230 kOhm for 5 uA
xmbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching with xma5
xmbo nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down clamp

* REPLICA HALF BUFFER
* Two copies of one side of delay_cell, device for device, so the low level is the ring's
* and the replica's own noise reaches vbn at half the power. Half-width copies do not track,
* because the kit's threshold depends on the total width.
xmrd rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as the delay cell load
xmrc rep vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as the delay cell load
xmri rep vdd rtail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ as the delay cell pair, gate at the high level
xmrt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ as the delay cell tail
xmrd2 rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ second copy
xmrc2 rep vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ second copy
xmri2 rep vdd rtail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ second copy
xmrt2 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ second copy

* AMPLIFIER
xma1 mir vctrl atail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt so the pair works at an input of 0.5 V; 20 uA a side for a quarter of its noise power on vbn
xma2 aout rep atail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as xma1
xma3 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for gain, wide with the current so the input still reaches 1.3 V
xma4 aout mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xma3
xma5 atail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ eight times xmbd, 40 uA
xmaoff aout pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns xmpa off in power-down
xcc aout vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF dominant pole, because the ring's tails put 1.7 pF on vbn; at least 50 degrees of margin up to vctrl 1.3 V; on vdd, the source of xmpa, so a supply step leaves its gate drive alone

* START-UP
* Pulls the compensation node down while vbn is still low after pd falls, so
* the bias comes up in tens of ns instead of slewing xcc from vdd at 40 uA.
xmsu1 kick vbn aout aout sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short and body-tied for a low threshold, so it pulls aout to about 0.7 V above vbn, then lets go
xmsu2 kick pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to limit the pull-down current

* OUTPUT STAGE
xmpa vbn aout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ lvt and wide so vbn reaches 1.1 V at vctrl 0.5 V with xmnd's current
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ half a tail, so its conductance keeps vbn's pole above the loop's crossover as the tails starve
xrv vbn vss vss sky130_fd_pr__res_high_po w=1 l=16 $ 5 kOhm holds the vbn pole up when the tails are starved at vctrl 1.3 V
xmnoff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the tails off in power-down

* WIRE LOADS
cw_pdb pdb vss 1f
cw_rtop rtop vss 1f
cw_nb nb vss 1f
cw_rep rep vss 1f
cw_rtail rtail vss 1f
cw_mir mir vss 1f
cw_atail atail vss 1f
cw_aout aout vss 1f
cw_kick kick vss 1f

.ends replica_bias
