* behavioural stand-in for debugging the loop only
.subckt divider vdd vss clk fb_clk fb_quad
aclk [clk] [clkd] to_digital
adiv4 clkd div4 div_by_4
adiv8 div4 fbd div_by_2
ainvert div4 div4_b inverter
aquad fbd div4_b zero zero quadd nquad dff
azero zero low
aout [fbd quadd] [fb_clk fb_quad] to_analog
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model div_by_4 d_fdiv(div_factor=4 high_cycles=2 i_count=1 rise_delay=50p fall_delay=50p)
.model div_by_2 d_fdiv(div_factor=2 high_cycles=1 i_count=1 rise_delay=50p fall_delay=50p)
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.model dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p)
.model low d_pulldown
.ends divider
