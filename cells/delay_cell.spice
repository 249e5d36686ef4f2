.subckt delay_cell vdd vss inp inn outp outn vctrl vbn band2 band1 band0

* SYMMETRIC LOADS
xmldp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ lvt so the load still conducts at vctrl 1.3 V from 1.71 V; three times the first cell, as is every device here, for a third of the ring's noise power
xmlcp outp vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ equal to the diode for a symmetric load I-V
xmldn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as xmldp
xmlcn outn vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as xmlcp

* PAIR AND TAIL
xmip outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ minimum length so the low level reaches vctrl 0.5 V above the tail
xmin outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ as xmip
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ its flicker sets the ring's close-in noise, so twelve times the first tail's area at three times its W/L

* BAND CAPACITORS
* Band code 0 is the fastest band. Each bit switches a binary-weighted MIM
* capacitor (27, 53 and 107 fF) to vss on both outputs when it is high.
xc0p outp cap0p sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19 $ unit of 81 fF for a 7x span from code 0 to 7
xms0p cap0p band0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on-resistance well below the capacitor's impedance at 900 MHz
xc1p outp cap1p sky130_fd_pr__cap_mim_m3_1 w=6.19 l=12.3 $ two units
xms1p cap1p band1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ scaled with its capacitor
xc2p outp cap2p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ four units
xms2p cap2p band2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ scaled with its capacitor
xc0n outn cap0n sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19 $ as xc0p
xms0n cap0n band0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xms0p
xc1n outn cap1n sky130_fd_pr__cap_mim_m3_1 w=6.19 l=12.3 $ as xc1p
xms1n cap1n band1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as xms1p
xc2n outn cap2n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ as xc2p
xms2n cap2n band2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as xms2p

* OFF-STATE BOTTOM PLATES
* A weak pfet holds each switched-off bottom plate at vdd. Left floating, the plate is pumped
* below ground through the switch's drain junction and then drifts back over microseconds,
* which moves the band's frequency by 0.2 % long after the ring has started.
xmh0p cap0p band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, so the plate still floats at the ring frequency
xmh1p cap1p band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmh2p cap2p band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmh0n cap0n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmh1n cap1n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmh2n cap2n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p

* WIRE LOADS
cw_tail tail vss 3f
cw_cap0p cap0p vss 3f
cw_cap1p cap1p vss 3f
cw_cap2p cap2p vss 3f
cw_cap0n cap0n vss 3f
cw_cap1n cap1n vss 3f
cw_cap2n cap2n vss 3f

.ends delay_cell
