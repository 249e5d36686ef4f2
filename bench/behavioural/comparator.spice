* behavioural stand-in for debugging the loop only
.subckt comparator vdd vss inp inn swap clk out
bout out vss v = v(inp) > v(inn) ? v(vdd) : 0
.ends comparator
