* behavioural stand-in for debugging the loop only
.subckt duty_detector vdd vss clk avg ref_half
r1 clk mid 100k
c1 mid vss 0.2p
r2 mid avg 100k
c2 avg vss 0.2p
bhalf ref_half vss v = v(vdd) / 2
.ends duty_detector
