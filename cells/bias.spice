.subckt bias vdd vss pd ib_cp

* POWER-DOWN INVERTER
xppd pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnpd pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* REFERENCE DIVIDER, 2/9 OF VDD
xrdt0 vdd dv1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ seven units over two
xrdt1 dv1 dv2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ one of nine equal units
xrdt2 dv2 dv3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ one of nine equal units
xrdt3 dv3 dv4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ one of nine equal units
xrdt4 dv4 dv5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ one of nine equal units
xrdt5 dv5 dv6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ one of nine equal units
xrdt6 dv6 vref vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ one of nine equal units
xrdb0 vref dvb vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ one of nine equal units
xrdb1 dvb dvs vss sky130_fd_pr__res_xhigh_po w=0.69 l=8 $ one of nine equal units
xndiv dvs pd_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the divider current in power-down

* AMPLIFIER
xptail tail vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the main branch
xpina oa rtop tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for inputs near 0.4 V
xpinb vg vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the other input
xnla oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror load
xnlb vg oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror load
xccomp vg vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ dominant pole of the current loop

* CURRENT SET BY THE POLY RESISTOR
xpmain rtop vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance, 10 uA
xrb rtop vss vss sky130_fd_pr__res_high_po w=1.41 l=172.3332 $ same poly and width as the filter resistor, so Icp times R tracks vdd
xpout ib_cp vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources 10 uA into the pump reference

* START-UP AND POWER-DOWN
xpsense su vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the main current
xrsu su sub vss sky130_fd_pr__res_xhigh_po w=0.69 l=172 $ about 500 kOhm, so su sits high once current flows
xnsu sub pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the sense resistor in power-down
xpinv kick su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xninv kick su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xnkick vg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls vg down while no current flows
xpoff vg pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vg to vdd in power-down
xpsuoff su pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off in power-down

* WIRE LOADS
cw_pd_b pd_b vss 1f
cw_dv1 dv1 vss 1f
cw_dv2 dv2 vss 1f
cw_dv3 dv3 vss 1f
cw_dv4 dv4 vss 1f
cw_dv5 dv5 vss 1f
cw_dv6 dv6 vss 1f
cw_vref vref vss 1f
cw_dvb dvb vss 1f
cw_dvs dvs vss 1f
cw_tail tail vss 1f
cw_oa oa vss 1f
cw_vg vg vss 1f
cw_rtop rtop vss 1f
cw_su su vss 1f
cw_sub sub vss 1f
cw_kick kick vss 1f
.ends bias
