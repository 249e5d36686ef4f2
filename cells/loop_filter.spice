.subckt loop_filter vdd vss vctrl hold

xr vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=5.748 $ 1.6 kOhm, same poly and width as the bias resistor

* C1, 1 NF, VARACTOR IN ACCUMULATION WITH MIM ABOVE
xc1v0 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ gate above the well, so accumulation over 0.5 to 1.3 V
xc1v1 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v2 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v3 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v4 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v5 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v6 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v7 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v8 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v9 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v10 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1v11 zero vss vss sky130_fd_pr__cap_var_lvt w=1000 l=8 $ one of twelve equal varactors
xc1m0 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m1 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m2 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m3 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m4 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m5 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m6 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m7 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m8 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m9 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m10 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m11 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m12 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m13 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m14 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m15 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m16 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m17 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m18 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors
xc1m19 zero vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ one of twenty MIM plates over the varactors

* C2
xc2m0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8 $ one of two plates, 12 pF in all, pole near 8 MHz with R
xc2m1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8 $ one of two plates, 12 pF in all, pole near 8 MHz with R

* HOLD PRESET, 4/9 OF VDD
xphold hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, hold is slow
xnhold hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, hold is slow
xphead htop hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ divider draws current only while hold
xrh0 htop h1 vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ five units over four, about 500 Ohm source
xrh1 h1 h2 vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ one of nine equal units
xrh2 h2 h3 vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ one of nine equal units
xrh3 h3 h4 vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ one of nine equal units
xrh4 h4 vhold vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ one of nine equal units
xrh5 vhold h6 vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ one of nine equal units
xrh6 h6 h7 vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ one of nine equal units
xrh7 h7 h8 vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ one of nine equal units
xrh8 h8 hbot vss sky130_fd_pr__res_high_po w=5.73 l=2.684 $ one of nine equal units
xnfoot hbot hold vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ divider current only while hold
xnhv vctrl hold vhold vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ long channel for low leakage at 125 C
xnhr zero hold vctrl vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ shorts R while hold

* WIRE LOADS
cw_zero zero vss 1f
cw_hold_b hold_b vss 1f
cw_htop htop vss 1f
cw_h1 h1 vss 1f
cw_h2 h2 vss 1f
cw_h3 h3 vss 1f
cw_h4 h4 vss 1f
cw_vhold vhold vss 1f
cw_h6 h6 vss 1f
cw_h7 h7 vss 1f
cw_h8 h8 vss 1f
cw_hbot hbot vss 1f
.ends loop_filter
