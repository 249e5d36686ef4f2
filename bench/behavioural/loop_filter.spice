* behavioural stand-in for debugging the loop only
.subckt loop_filter vdd vss vctrl hold
r1 vctrl nc1 1.3k
c1 nc1 vss 0.5n
c2 vctrl vss 15p
.ends loop_filter
