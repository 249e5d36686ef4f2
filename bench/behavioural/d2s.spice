* behavioural stand-in for debugging the loop only
.subckt d2s vdd vss inp inn out
bout out vss v = v(vdd) * (0.5 + 0.5 * tanh(40 * (v(inp) - v(inn))))
.ends d2s
