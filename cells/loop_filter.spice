.subckt loop_filter vdd vss vctrl hold

xr vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=4.31 $ 1.27 kOhm, same poly and width as the bias resistor

* C1 AND C2, MIM TO VDD
* The loads see vdd minus vctrl, so C1 and C2 hold vctrl against vdd and a supply step moves
* vctrl with it. Every plate has its bottom plate on vdd. C1 is MIM alone, because a varactor's
* well leaks about 57 pA for each pF of varactor into the zero node at 125 C, against the 0.5 nA
* that the filter may draw in lock.
xc1m0 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates, 374 pF in all, zero near 0.33 MHz with R
xc1m1 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m2 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m3 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m4 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m5 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m6 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m7 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m8 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m9 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m10 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m11 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m12 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m13 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m14 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m15 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m16 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m17 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m18 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m19 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m20 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m21 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m22 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m23 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m24 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m25 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m26 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m27 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m28 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m29 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m30 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m31 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m32 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m33 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m34 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m35 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m36 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc1m37 zero vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of 38 plates of C1
xc2m0 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=45.5 l=45.5 $ one of two plates, 8.3 pF in all, pole near 15 MHz with R
xc2m1 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=45.5 l=45.5 $ one of two plates of C2

* HOLD COMPLEMENT
xphold hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, hold is slow
xnhold hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, hold is slow

* PRESET, ONE LOAD'S DROP BELOW VDD
* The preset is the drop of a pfet like the ring's loads at about the current of a load at hold,
* so the ring's swing at hold follows the loads' threshold over process and temperature.
xpdiode vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as the delay cell load
xrref vref rfoot vss sky130_fd_pr__res_high_po w=1 l=24 $ about 95 uA, for a preset near 0.81 V at tt, a little above the lock points at 50 MHz
xnref rfoot hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference current only while hold

* BUFFER BIAS
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and long, low overdrive for the tail's headroom at 1.71 V
xrbias pbias bfoot vss sky130_fd_pr__res_high_po w=1 l=29 $ about 100 uA
xnbias bfoot hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias current only while hold
xpboff pbias hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the tail off

* BUFFER, A CURRENT-MIRROR AMPLIFIER AS A FOLLOWER OF THE ZERO NODE
* The follower senses the zero node, so C1 behind the switch sets its dominant pole and the
* switch's resistance adds a zero. The twentyfold output mirrors slew C1 at about 2 mA. They are
* regular-threshold devices because their leakage reaches the filter while hold is low.
xptail btail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpbias, 100 uA
xpinr sidea vref btail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ pfet pair, since the preset is too low for an nfet pair at ss and -40 C
xpinf sideb zero btail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ as xpinr
xnloada sidea sidea vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one twentieth of xnout
xnloadb sideb sideb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnloada
xnfold pmir sideb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnloadb, turns side b up to the pfet mirror
xpmir pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one twentieth of xpout
xnout preset sidea vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ twenty times xnloada, pulls down while zero is above the preset
xpout preset pmir vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ twenty times xpmir, pulls up while zero is below the preset
xnoffa sidea hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds xnout off
xpoffm pmir hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds xpout off

* HOLD SWITCHES
* Transmission gates reach the preset from either rail. A regular pfet would leave a dead band
* near 1.1 V at 1.71 V and -40 C, so the pfets are lvt. While hold is low the preset node is
* clamped to vss, which keeps every switch defined at DC and reverse-biases the lvt pfets; only
* the regular nfets leak into the filter. The wide pair charges C1 on the zero node directly, and
* the narrow pair ties vctrl, so R is shorted while hold.
xnhz zero hold preset vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ regular threshold and no wider than the settling needs, since its leakage is most of the filter's at 125 C
xphz zero hold_b preset vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ about 400 Ohm with xnhz, 0.15 us on C1
xnhv vctrl hold preset vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one tenth of xnhz, C2 is small
xphv vctrl hold_b preset vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xphz, one tenth
xnclamp preset hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the preset node at vss while hold is low

* WIRE LOADS
cw_zero zero vss 1f
cw_hold_b hold_b vss 1f
cw_vref vref vss 1f
cw_rfoot rfoot vss 1f
cw_pbias pbias vss 1f
cw_bfoot bfoot vss 1f
cw_btail btail vss 1f
cw_sidea sidea vss 1f
cw_sideb sideb vss 1f
cw_pmir pmir vss 1f
cw_preset preset vss 5f
.ends loop_filter
