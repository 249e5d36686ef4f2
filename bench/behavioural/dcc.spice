* behavioural stand-in for debugging the loop only
.subckt dcc vdd vss in code5 code4 code3 code2 code1 code0 out
bout out vss v = v(vdd) * (0.5 + 0.5 * tanh(20 * (v(in) - v(vdd) / 2)))
.ends dcc
