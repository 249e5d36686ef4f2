.subckt pll_core vdd vss pd ref hold band2 band1 band0 icp1 icp0
+ code5 code4 code3 code2 code1 code0 cmp_clk cmp_swap
+ clk_out clk90_out fb_clk fb_quad duty_high vctrl

* PHASE DETECTOR AND PUMP
* The ring slows as vctrl rises, so fb_clk enters the PFD's ref side and its up pulse, which raises
* vctrl, answers a ring that runs ahead. The pump bench sees the same pairing of PFD and pump sides.
* The reference passes a copy of the divider's output stage, so both PFD inputs rise with the same
* edge; the loop's phase error is read between fb_clk and its output, ref_pfd.
xbias vdd vss pd ib_cp bias
xref_replica vdd vss ref ref_pfd div_replica
xpfd vdd vss fb_clk ref_pfd up up_b dn dn_b pfd
xpump vdd vss ib_cp up up_b dn dn_b icp1 icp0 hold vctrl charge_pump
xfilter vdd vss vctrl hold loop_filter

* OSCILLATOR
xring vdd vss pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n ring
xd2s_main vdd vss o1p o1n clk_main d2s
xd2s_div vdd vss o2p o2n clk_div d2s
xd2s_tap vdd vss o3p o3n clk_tap d2s
xd2s_dummy vdd vss o4p o4n clk_dummy d2s

* FEEDBACK
xdivider vdd vss clk_div fb_clk fb_quad divider

* DUTY CORRECTION
xdcc_main vdd vss clk_main code5 code4 code3 code2 code1 code0 clk_out dcc
xdcc_tap vdd vss clk_tap code5 code4 code3 code2 code1 code0 clk90_out dcc
xdetector vdd vss clk_out avg ref_half duty_detector
xcomparator vdd vss avg ref_half cmp_swap cmp_clk duty_high comparator

* WIRE BETWEEN BLOCKS
cw_ib_cp ib_cp vss 5f
cw_up up vss 5f
cw_up_b up_b vss 5f
cw_dn dn vss 5f
cw_dn_b dn_b vss 5f
cw_clk_main clk_main vss 5f
cw_clk_div clk_div vss 5f
cw_clk_tap clk_tap vss 5f
cw_clk_dummy clk_dummy vss 5f
cw_fb_clk fb_clk vss 5f
cw_fb_quad fb_quad vss 5f
cw_avg avg vss 5f
cw_ref_half ref_half vss 5f
cw_duty_high duty_high vss 5f
cw_ref ref vss 5f
cw_ref_pfd ref_pfd vss 5f
cw_hold hold vss 5f
cw_icp1 icp1 vss 5f
cw_icp0 icp0 vss 5f
cw_code5 code5 vss 5f
cw_code4 code4 vss 5f
cw_code3 code3 vss 5f
cw_code2 code2 vss 5f
cw_code1 code1 vss 5f
cw_code0 code0 vss 5f
cw_cmp_clk cmp_clk vss 5f
cw_cmp_swap cmp_swap vss 5f
.ends pll_core
