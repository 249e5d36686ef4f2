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
* The replica repeats one side of delay_cell device for device, so its low
* level is the ring's. Half-width copies do not track, because the kit's
* threshold depends on the total width.
xmrd rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as the delay cell load
xmrc rep vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as the delay cell load
xmri rep vdd rtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the delay cell pair, gate at the high level
xmrt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as the delay cell tail

* AMPLIFIER
xma1 mir vctrl atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt so the pair works at an input of 0.5 V
xma2 aout rep atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xma1
xma3 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
xma4 aout mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xma3
xma5 atail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xmbd, 10 uA
xmaoff aout pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns xmpa off in power-down
xcc aout vdd sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 370 fF dominant pole, at least 50 degrees of margin up to vctrl 1.3 V; on vdd, the source of xmpa, so a supply step leaves its gate drive alone

* START-UP
* Pulls the compensation node down while vbn is still low after pd falls, so
* the bias comes up in a few ns instead of slewing xcc from vdd at 10 uA.
xmsu1 kick vbn aout aout sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short and body-tied for a low threshold, so it pulls aout to about 0.7 V above vbn, then lets go
xmsu2 kick pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to limit the pull-down current

* OUTPUT STAGE
xmpa vbn aout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ lvt and wide so vbn reaches 1.2 V at vctrl 0.5 V
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ a tenth of the five tails it mirrors into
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
