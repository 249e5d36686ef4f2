* behavioural stand-in for debugging the loop only
.subckt pfd vdd vss ref fb up up_b dn dn_b
aref [ref fb] [refd fbd] to_digital
aup one refd zero reset upd dff
adn one fbd zero reset dnd dff
areset [upd dnd] reset and_delayed
aone one high
azero zero low
aout [upd dnd] [up dn] to_analog
bup_b up_b vss v = v(vdd) - v(up)
bdn_b dn_b vss v = v(vdd) - v(dn)
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
.model and_delayed d_and(rise_delay=150p fall_delay=30p)
.model high d_pullup
.model low d_pulldown
.ends pfd
