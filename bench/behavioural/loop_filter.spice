* behavioural stand-in for debugging the loop only
.subckt loop_filter vdd vss vctrl hold
r1 vctrl zero 1.6k
c1 zero vdd 1n
c2 vctrl vdd 12p
.ends loop_filter
