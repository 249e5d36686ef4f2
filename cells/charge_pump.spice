.subckt charge_pump vdd vss ib up up_b dn dn_b icp1 icp0 hold out

* CODE AND HOLD INVERTERS
xpicp0 icp0_b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static code
xnicp0 icp0_b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static code
xpicp1 icp1_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static code
xnicp1 icp1_b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static code
xphold hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, hold is slow
xnhold hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, hold is slow

* NMOS REFERENCE, WIDE-SWING
xnrefc ib vnc nrefs vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M7 at a sixth of its width, its current density at code 3
xnrefs nrefs vdd nref vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ M7s at a sixth, so nref sits where nd does
xnref nref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit

* NMOS CASCODE BIAS
xpvnc vnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as an M5 leg
xnvnc vnc vnc vncs vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M7 replica
xnvncs vncs vdd vncr vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ M7s replica, so vnc counts the switch's drop
xrvnc vncr vss vss sky130_fd_pr__res_high_po w=1.41 l=100 $ unit current times this sets the M8 drain drop, 0.21 V at 1.71 V
xpstart vnc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, starts the vnc and vbp loop

* PMOS REFERENCE, WIDE-SWING
* The up current is copied twice, ib to npref and npref to pref, and each copy is six units into six
* units, so that a reference's own mismatch weighs no more than its outputs'. The npref branch is a
* copy of the down output path and the pref branch of the up output path, 60 uA at every code.
xnprefc vbp vnc nprefs vss sky130_fd_pr__nfet_01v8 w=12 l=0.35 nf=6 ad=2.32 as=1.74 pd=18.32 ps=13.74 $ as M7, so npref sits where nd does
xnprefs nprefs vdd npref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as M7s, held on
xnpref_0 npref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit, six in all as the six down legs
xnpref_1 npref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit, six in all as the six down legs
xnpref_2 npref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit, six in all as the six down legs
xnpref_3 npref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit, six in all as the six down legs
xnpref_4 npref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit, six in all as the six down legs
xnpref_5 npref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit, six in all as the six down legs
xprefc vbp vpc prefs vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 nf=6 ad=3.48 as=2.61 pd=26.32 ps=19.74 $ as M6, so pref sits where nu does
xprefs prefs vss pref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as M6s, held on
xpref_0 pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ one M5 leg, six in all as the six up legs
xpref_1 pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ one M5 leg, six in all as the six up legs
xpref_2 pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ one M5 leg, six in all as the six up legs
xpref_3 pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ one M5 leg, six in all as the six up legs
xpref_4 pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ one M5 leg, six in all as the six up legs
xpref_5 pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ one M5 leg, six in all as the six up legs

* PMOS CASCODE BIAS
xnvpcc vpc vnc nvpcs vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded copy
xnvpcs nvpcs vdd nvpc vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ M7s copy, as in the nref stack
xnvpc nvpc ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit
xpvpc vpc vpc vpcs vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ M6 replica
xpvpcs vpcs vss vpcr vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ M6s replica, so vpc counts the switch's drop
xrvpc vdd vpcr vss sky130_fd_pr__res_high_po w=1.41 l=100 $ the M5 drain drop; 0.21 V leaves M5 0.2 V at 1.3 V, 1.71 V and slow devices at 125 C

* LOOP START-UP
* The long pfet alone brings vnc up too slowly at slow devices. The kick pulls vbp down until a
* quarter-leg copy of the up current holds sense high. Its path runs through xnarm, which ib holds
* open in power-down, when the bias sources nothing.
xpsense sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of an M5 leg
xrsense sense vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=344 $ about 1 MOhm, so sense sits high from about a third of the leg current
xpinv kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xninv kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xnkick vbp kick kicks vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls vbp down while no current flows
xnarm kicks ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it leaks little at ib's level in power-down

* BIAS DECOUPLING
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the mirror gates against drain kicks
xcvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ same as ib
xcvnc vnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the cascode gates against the steering-node swing
xcvpc vpc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ same as vnc

* UNIT GATE SWITCHES
xnpass_ng1 ng1 icp0 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes a gate voltage, no current
xnoff_ng1 ng1 icp0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an unused unit off
xnpass_pg1 pg1 icp0 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an nfet passes vbp better than a pfet
xpoff_pg1 pg1 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an unused unit off
xnpass_ng2 ng2 icp1 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes a gate voltage, no current
xnoff_ng2 ng2 icp1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an unused unit off
xnpass_pg2 pg2 icp1 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an nfet passes vbp better than a pfet
xpoff_pg2 pg2 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an unused unit off

* DOWN CURRENT, 3 + icp0 + 2 icp1 UNITS
xm8_0 nd ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA unit, long for matching, wide enough to saturate at a 0.21 V drop
xm8_1 nd ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA unit, as xm8_0
xm8_2 nd ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA unit, as xm8_0
xm8_3 nd ng1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA unit, as xm8_0
xm8_4 nd ng2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA unit, as xm8_0
xm8_5 nd ng2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA unit, as xm8_0

* UP CURRENT
xm5_0 nu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10 uA leg, long for matching; w=16 keeps it within a few percent of saturation at 0.2 V
xm5_1 nu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10 uA leg, as xm5_0
xm5_2 nu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10 uA leg, as xm5_0
xm5_3 nu pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10 uA leg, as xm5_0
xm5_4 nu pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10 uA leg, as xm5_0
xm5_5 nu pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10 uA leg, as xm5_0

* OUTPUT CASCODES, SERIES SWITCHES AND DUMP PATHS
* Each steering node feeds two equal paths, a series switch and a fixed-gate cascode to out and a
* copy of both to dump, which the follower holds at out. So nu and nd sit at the same level whichever
* path takes their current, at every control voltage and corner, and the steering nodes carry no
* charge between states. The series switch leaves its cascode's source (nuc, ndc, and nucd, ndcd on
* the dump paths) floating while its path is off, so the idle cascode carries nothing at any vctrl.
xm6 out vpc nuc vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 nf=6 ad=3.48 as=2.61 pd=26.32 ps=19.74 $ fixed-gate up cascode, six replicas wide; l=0.35 holds nu within 20 mV over the range
xm6s nuc gsu nu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ series switch, on during up; 30 mV at 60 uA, its channel is the largest charge on nu
xm7 out vnc ndc vss sky130_fd_pr__nfet_01v8 w=12 l=0.35 nf=6 ad=2.32 as=1.74 pd=18.32 ps=13.74 $ fixed-gate down cascode, six replicas wide; l=0.35 against the DIBL that lifted nd with out
xm7s ndc gsd nd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ series switch, mirror image of M6s
xm2 nucd gu nu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ up dump switch, a copy of M6s, on in idle
xm2c dump vpc nucd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 nf=6 ad=3.48 as=2.61 pd=26.32 ps=19.74 $ up dump cascode, a copy of M6
xm3 ndcd gd nd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ down dump switch, a copy of M7s, on in idle
xm3c dump vnc ndcd vss sky130_fd_pr__nfet_01v8 w=12 l=0.35 nf=6 ad=2.32 as=1.74 pd=18.32 ps=13.74 $ down dump cascode, a copy of M7

* DUMMY LOADS ON UP AND DN_B
* The up side works from up_b and the down side from dn, so up and dn_b carry dummy gates equal to
* the first stage on each of those, and the PFD's four equal outputs see equal loads.
xdum_pu vdd up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ xlsu_8 on up_b
xdum_nu vss up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xlsu_9 on up_b
xdum_pd vdd dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ xlsd_8 on dn
xdum_nd vss dn_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xlsd_9 on dn

* UP SWITCH DRIVE
* gsu follows up_b through two stages and gu is its complement one stage later, so the series
* switch M6s closes before the dump switch M2 opens and opens before M2 closes. The dump path's
* floating source node (nucd) then reconnects to nu only while the output path is off, and the
* window that reaches out is the series switch's. The down side is the mirror image, a copy of the
* same three stages from dn. In hold gsu is held high and gsd low, so the dump paths take the current.
xlsu_8 upd up_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ first stage, the pfet twice the nfet; twice its first size with stage two
xlsu_9 upd up_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first stage, half the pfet
xlsu_3 gsu upd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ returns gsu to vdd; wide for a sharp edge, since M6s switches where gsu is near nu less its threshold, not at mid-swing
xlsu_4 gsu upd lsuq vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pulls gsu to vss, half the pfet; a sharp edge as xlsu_3
xlsu_5 lsuq hold_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ open while hold; twice xlsu_4, in series with it
xlsu_j gsu hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only for hold
xlsu_6 gu gsu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives M2; the pfet twice the nfet
xlsu_7 gu gsu vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives M2

* DOWN SWITCH DRIVE
xlsd_8 dnd dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ first stage, as xlsu_8
xlsd_9 dnd dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first stage, as xlsu_9
xlsd_3 gsd dnd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ returns gsd to vss; as xlsu_4, so dnd carries upd's load
xlsd_4 gsd dnd lsdq vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ pulls gsd to vdd; as xlsu_3
xlsd_5 lsdq hold vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ open while hold; twice xlsd_4, in series with it
xlsd_j gsd hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only for hold
xlsd_6 gd gsd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives M3; as xlsu_6
xlsd_7 gd gsd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives M3; as xlsu_7

* DUMP FOLLOWER, NMOS INPUT HALF
xfnt fnt ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA tail, an M8 unit
xfna fpa out fnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps this half alive down to about 0.6 V
xfnb fpb dump fnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the other input
xfpa fpa fpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input branch load
xfpb fpb fpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input branch load
xfpao dump fpa vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ sources 8 times the input branch current
xfpbm fnm fpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the b branch
xfnm fnm fnm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the sink copy
xfnmo dump fnm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ sinks 8 times the input branch current

* DUMP FOLLOWER, PMOS INPUT HALF
xfpt fpt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10 uA tail, an M5 leg
xfpia fna out fpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ covers the bottom of the range
xfpib fnb dump fpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the other input
xfnla fna fna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input branch load
xfnlb fnb fnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input branch load
xfnao dump fna vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ sinks eight times the a branch
xfnbm fpm fnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the b branch
xfpm fpm fpm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the source copy
xfpmo dump fpm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ sources eight times the b branch
xcdump dump vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds the dump node through each pulse; on vdd like the filter, so a supply step moves it with vctrl

.ends charge_pump
