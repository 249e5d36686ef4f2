* behavioural stand-in for debugging the loop only
.subckt charge_pump vdd vss ib up up_b dn dn_b icp1 icp0 hold out
rib ib vss 100k
bpump vss out i = 40u * (v(up) - v(dn)) / v(vdd) * (v(hold) < 0.9 ? 1 : 0)
.ends charge_pump
