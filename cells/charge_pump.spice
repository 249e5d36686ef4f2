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
xnprefc vbp vnc nprefs vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded copy
xnprefs nprefs vdd npref vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ M7s copy, as in the nref stack
xnpref npref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit
xprefc vbp vpc prefs vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ M6 at a sixth of its width, its current density at code 3
xprefs prefs vss pref vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ M6s at a sixth, so pref sits where nu does
xpref pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as an M5 leg

* PMOS CASCODE BIAS
xnvpcc vpc vnc nvpcs vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded copy
xnvpcs nvpcs vdd nvpc vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ M7s copy, as in the nref stack
xnvpc nvpc ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one M8 unit
xpvpc vpc vpc vpcs vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ M6 replica
xpvpcs vpcs vss vpcr vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ M6s replica, so vpc counts the switch's drop
xrvpc vdd vpcr vss sky130_fd_pr__res_high_po w=1.41 l=100 $ the M5 drain drop; 0.21 V leaves M5 0.2 V at 1.3 V, 1.71 V and slow devices at 125 C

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

* OUTPUT CASCODES, SERIES SWITCHES AND DUMP SWITCHES
* The series switch leaves the idle cascode's source (nuc, ndc) floating, so the cascode carries
* nothing in idle at any vctrl. Charge left on that node at the end of a pulse drains into out.
xm6 out vpc nuc vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 nf=6 ad=3.48 as=2.61 pd=26.32 ps=19.74 $ fixed-gate up cascode, six replicas wide; l=0.35 holds nu within 20 mV over the range
xm6s nuc gsu nu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ series switch, on during up; 30 mV at 60 uA, its channel is the largest charge on nu
xm6d nuc dmu nuc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy on the opposite phase, lifts nuc toward its active level as M6s turns on
xm6e nu gu nu vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ dummy on the M2 gate, returns to nu charge that M6s takes at turn-on; 6 um centres the worst nulls of the mismatch samples at ss_hot
xm7 out vnc ndc vss sky130_fd_pr__nfet_01v8 w=12 l=0.35 nf=6 ad=2.32 as=1.74 pd=18.32 ps=13.74 $ fixed-gate down cascode, six replicas wide; l=0.35 against the DIBL that lifted nd with out
xm7s ndc gsd nd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ series switch, mirror image of M6s
xm7d ndc dmd ndc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy on the opposite phase
xm2 dump gu nu vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=6 ad=2.32 as=1.74 pd=18.32 ps=13.74 $ up dump switch at the density of xpvgl, inner diffusions on nu
xm3 dump gd nd vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=2.32 as=1.74 pd=18.32 ps=13.74 $ down dump switch at the density of xnvgh, inner diffusions on nd

* SWITCH GATE RAILS
xrvgl vdd vglr vss sky130_fd_pr__res_high_po w=1.41 l=25 $ a quarter of xrvpc at four units, so nu idles at its active level
xpvgl vgl vgl vglr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ M2 at its current density, so gu low holds nu at its active level
xpvglb nwide vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as an M5 leg
xnwide nwide nwide vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide diode, so the sink below stays saturated near 0.1 V
xnvgl vgl nwide vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 4 units, low rail impedance against the gate charge of M2
xpvgh vgh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 4 M5 legs
xnvgh vgh vgh vghr vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ M3 at its current density
xrvgh vghr vss vss sky130_fd_pr__res_high_po w=1.41 l=25 $ a quarter of xrvnc at four units, so nd idles at its active level
xcvgl vgl vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ takes the gate charge of M2; on vdd like the rail's own resistor
xcvgh vgh vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ takes the gate charge of M3

* UP LEVEL SHIFTER
* The dump switches turn fully off at the rails. Their on level is the contracted rail, which sets
* the steering node's idle level.
xlsu_h lsuh hold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ open while hold, so gu stays low; 8 um like xlsu_1
xlsu_1 gu up_b lsuh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pulls the M2 gate to vdd; at 4 um the up switch turned off 45 ps after the down one
xlsu_2 gu up_b vgl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the M2 gate to vgl
xlsu_k gu hold vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only for hold

* DOWN LEVEL SHIFTER
xlsd_1 gd dn vgh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls the M3 gate to vgh, sized to match the up edges
xlsd_k gd hold_b vgh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only for hold
xlsd_2 gd dn lsdh vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls the M3 gate to vss
xlsd_h lsdh hold_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ open while hold, so gd stays high

* DUMMY LOADS ON UP
xdum_pu vdd up vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ load on up against xlsu_1 and xlsu_8 on up_b; kept when xlsu_8 grew, because scaling it with xlsu_8 moved the nulls 35 ps early
xdum_nu vss up vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load on up against xlsu_2 and xlsu_9 on up_b, kept as xdum_pu

* UP SERIES SWITCH DRIVE
* gsu rests at vdd, because nu idles only 0.2 V below vdd. It follows up_b through two stages, so
* it moves one stage after gu, as gsd follows gd on the down side. The up window comes out about
* 50 ps longer than the down one for the same input width, which takes up the later arrival of the
* feedback edge through the divider's last stage and the PFD; with gsu driven straight from up the
* nulls sat 30 to 50 ps early.
xlsu_8 upd up_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ delay stage; three times its first size, which the drawn wiring on upd and gsu needed to bring the nulls back
xlsu_9 upd up_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ delay stage, as xlsu_8
xlsu_3 gsu upd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ returns gsu to vdd
xlsu_4 gsu upd lsuq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls gsu to vss
xlsu_5 lsuq hold_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ open while hold; wide, in series with the pull-down
xlsu_j gsu hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only for hold
xlsu_6 dmu gsu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the nuc dummy
xlsu_7 dmu gsu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nuc dummy

* DOWN SERIES SWITCH DRIVE
xlsd_3 gsd dn_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same gate load on dn_b as xlsd_2 on dn
xlsd_4 gsd dn_b lsdq vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same gate load on dn_b as xlsd_1 on dn
xlsd_5 lsdq hold vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ open while hold; wide, in series with the pull-up
xlsd_j gsd hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only for hold
xlsd_6 dmd gsd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the ndc dummy
xlsd_7 dmd gsd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ndc dummy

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
