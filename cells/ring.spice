.subckt ring vdd vss pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n
* Frequency falls as vctrl rises, because the load gates sit at vctrl.
* Band code 0 is the fastest band and code 7 the slowest.

xbias vdd vss pd vctrl vbn replica_bias

* STAGES
* Each stage is non-inverting (oKp follows its inp), so the loop closes with a
* crossing from stage 4 to stage 1.
x1 vdd vss o4n o4p o1p o1n vctrl vbn band2 band1 band0 delay_cell
x2 vdd vss o1p o1n o2p o2n vctrl vbn band2 band1 band0 delay_cell
x3 vdd vss o2p o2n o3p o3n vctrl vbn band2 band1 band0 delay_cell
x4 vdd vss o3p o3n o4p o4n vctrl vbn band2 band1 band0 delay_cell

* WIRE LOADS
cw_o1p o1p vss 15f
cw_o1n o1n vss 15f
cw_o2p o2p vss 15f
cw_o2n o2n vss 15f
cw_o3p o3p vss 15f
cw_o3n o3n vss 15f
cw_o4p o4p vss 15f
cw_o4n o4n vss 15f
cw_vbn vbn vss 15f
cw_band2 band2 vss 5f
cw_band1 band1 vss 5f
cw_band0 band0 vss 5f
cw_vctrl vctrl vss 20f

.ends ring
