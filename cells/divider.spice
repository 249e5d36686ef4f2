.subckt divider vdd vss clk fb_clk fb_quad

* DIVIDE BY EIGHT
xhalf vdd vss clk half half_b tspc_div2
xquarter vdd vss half quarter quarter_b tspc_div2
xeighth vdd vss quarter fb_clk fb_clk_b tspc_div2

* QUADRATURE RETIMING
xretime vdd vss quarter fb_clk fb_quad retimer

* WIRE LOADS
* The port nets clk, fb_clk and fb_quad take their 5 fF from the parent, to avoid counting them twice.
cw_half half vss 5f
cw_quarter quarter vss 5f
.ends divider
