* behavioural stand-in for debugging the loop only
.subckt bias vdd vss pd ib_cp
iout ib_cp vss 10u
.ends bias
