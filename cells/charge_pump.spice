.subckt charge_pump vdd vss ib up up_b dn dn_b icp1 icp0 hold out

* CODE AND HOLD INVERTERS
xpicp0 icp0_b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static code
xnicp0 icp0_b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static code
xpicp1 icp1_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static code
xnicp1 icp1_b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static code
xphold hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, hold is slow
xnhold hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, hold is slow

* NMOS REFERENCE, WIDE-SWING
xnrefc ib vnc nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one M7 finger, half its current density
xnref nref ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 10 uA unit

* NMOS CASCODE BIAS
xpvnc vnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as an M5 leg
xnvnc vnc vnc vncr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M7 replica
xrvnc vncr vss vss sky130_fd_pr__res_high_po w=1.41 l=63.8717 $ unit current times this sets the mirror's drain voltage
xpstart vnc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, starts the vnc and vbp loop

* PMOS REFERENCE, WIDE-SWING
xnprefc vbp vnc npref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded copy
xnpref npref ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit
xprefc vbp vpc pref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M6 at a quarter width
xpref pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as an M5 leg

* PMOS CASCODE BIAS
xnvpcc vpc vnc nvpc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded copy
xnvpc nvpc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit
xpvpc vpc vpc vpcr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M6 replica
xrvpc vdd vpcr vss sky130_fd_pr__res_high_po w=1.41 l=63.8717 $ same drop as the vnc side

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
xm8_0 nd ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, long for matching
xm8_1 nd ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, long for matching
xm8_2 nd ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, long for matching
xm8_3 nd ng1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, long for matching
xm8_4 nd ng2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, long for matching
xm8_5 nd ng2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, long for matching

* UP CURRENT
xm5_0 nu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA leg of two unit fingers, long for matching
xm5_1 nu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA leg of two unit fingers, long for matching
xm5_2 nu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA leg of two unit fingers, long for matching
xm5_3 nu pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA leg of two unit fingers, long for matching
xm5_4 nu pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA leg of two unit fingers, long for matching
xm5_5 nu pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA leg of two unit fingers, long for matching

* OUTPUT DEVICES AND DUMP SWITCHES
xm6 out vpc nu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ fixed-gate up output, L above minimum for its subthreshold slope
xm7 out vnc nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fixed-gate down output
xm2 dump gu nu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ up steering switch
xm3 dump gd nd vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ down steering switch

* SWITCH GATE RAILS
xrvgl vdd vglr vss sky130_fd_pr__res_high_po w=1.41 l=55.1948 $ drain drop plus the steering-node swing
xpvgl vgl vgl vglr vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ copy of M2 at its own current, so gu low puts nu one swing below its active level
xpvglb nwide vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as an M5 leg
xnwide nwide nwide vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide diode, so the sink below stays saturated near 0.1 V
xnvgl vgl nwide vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 4 units, low rail impedance against the gate charge of M2
xpvgh vgh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4 M5 legs
xnvgh vgh vgh vghr vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ copy of M3
xrvgh vghr vss vss sky130_fd_pr__res_high_po w=1.41 l=43.264 $ drain drop plus the steering-node swing
xcvgl vgl vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ takes the gate charge of M2; on vdd like the rail's own resistor
xcvgh vgh vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ takes the gate charge of M3

* UP LEVEL SHIFTER
xlsu_h lsuh hold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ open while hold, so gu stays low; 8 um like xlsu_1
xlsu_1 lsup up_b lsuh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ charges the M2 gate through the clamp; at 4 um the up switch turned off 45 ps after the down one
xlsu_c lsup vdd gu vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ source follower stops gu one threshold below vdd; 8 um like xlsu_1
xlsu_2 gu up_b vgl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the M2 gate to vgl
xlsu_k gu hold vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only for hold

* DOWN LEVEL SHIFTER
xlsd_1 gd dn vgh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls the M3 gate to vgh, sized to match the up edges
xlsd_k gd hold_b vgh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only for hold
xlsd_c lsdn vss gd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source follower stops gd one low threshold above ground
xlsd_2 lsdn dn lsdh vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ discharges the M3 gate through the clamp
xlsd_h lsdh hold_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ open while hold, so gd stays high

* DUMMY LOADS ON THE UNUSED PHASES
xdum_pu vdd up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same gate load as xlsu_1 on up_b
xdum_nu vss up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same gate load as a level shifter input
xdum_pd vdd dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same gate load as a level shifter input
xdum_nd vss dn_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same gate load as a level shifter input

* DUMP FOLLOWER, NMOS INPUT HALF
xfnt fnt ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
xfna fpa out fnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps this half alive down to about 0.6 V
xfnb fpb dump fnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the other input
xfpa fpa fpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input branch load
xfpb fpb fpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input branch load
xfpao dump fpa vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ sources 8 times the input branch current
xfpbm fnm fpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the b branch
xfnm fnm fnm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the sink copy
xfnmo dump fnm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ sinks 8 times the input branch current

* DUMP FOLLOWER, PMOS INPUT HALF
xfpt fpt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA tail, an M5 leg
xfpia fna out fpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ covers the bottom of the range
xfpib fnb dump fpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the other input
xfnla fna fna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input branch load
xfnlb fnb fnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input branch load
xfnao dump fna vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ sinks eight times the a branch
xfnbm fpm fnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the b branch
xfpm fpm fpm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the source copy
xfpmo dump fpm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ sources eight times the b branch
xcdump dump vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds the dump node through each pulse; on vdd like the filter, so a supply step moves it with vctrl

* STEERING CHARGE BALANCE
* The long M5 legs put more charge on nu than the M8 legs put on nd, so nd is padded to match near the lock voltage at tt.
xcpad nd vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ evens the charge that nu and nd take per pulse near the lock voltage at tt

* STEERING WIRES FROM THE FLOORPLAN SKETCH
* The six M5 legs (8.6 um pitch with dummies) sit in one row with M6 and M2 at its end, so nu runs
* about 55 um of met2. The six M8 legs (5 um pitch) make a shorter row to M7 and M3, about 35 um.
* Met2 over the arrays is taken at 0.09 fF/um with its vias. gu and gd are the switch gate straps
* plus about 15 um from each level shifter, and dump joins both switches, the follower outputs
* and xcdump across about 40 um. The layout must route nu and nd to equal charge.
cw_nu nu vss 5f
cw_nd nd vss 3f
cw_gu gu vss 2f
cw_gd gd vss 2f
cw_dump dump vss 4f

* WIRE LOADS
cw_icp0_b icp0_b vss 1f
cw_icp1_b icp1_b vss 1f
cw_hold_b hold_b vss 1f
cw_nref nref vss 1f
cw_vnc vnc vss 1f
cw_vncr vncr vss 1f
cw_npref npref vss 1f
cw_vbp vbp vss 1f
cw_pref pref vss 1f
cw_vpc vpc vss 1f
cw_nvpc nvpc vss 1f
cw_vpcr vpcr vss 1f
cw_ng1 ng1 vss 1f
cw_ng2 ng2 vss 1f
cw_pg1 pg1 vss 1f
cw_pg2 pg2 vss 1f
cw_vglr vglr vss 1f
cw_nwide nwide vss 1f
cw_vghr vghr vss 1f
cw_lsuh lsuh vss 1f
cw_lsup lsup vss 1f
cw_lsdn lsdn vss 1f
cw_lsdh lsdh vss 1f
cw_fnt fnt vss 1f
cw_fpa fpa vss 1f
cw_fpb fpb vss 1f
cw_fnm fnm vss 1f
cw_fpt fpt vss 1f
cw_fna fna vss 1f
cw_fnb fnb vss 1f
cw_fpm fpm vss 1f
.ends charge_pump
