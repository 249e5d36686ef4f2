.subckt duty_detector vdd vss clk avg ref_half

* AVERAGER
* The two sections load each other, so the time constants come out near 40 and 10 ns.
xrfirst clk mid vss sky130_fd_pr__res_high_po w=0.35 l=49 $ 50 kOhm, loads clk_out with under 20 uA to keep its levels
xcfirst mid vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, 20 ns with xrfirst
xrsecond mid avg vss sky130_fd_pr__res_high_po w=0.35 l=99.3 $ 100 kOhm
xcsecond avg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 20 ns with xrsecond, the comparator input adds to it

* HALF SUPPLY
xrtop vdd ref_half vss sky130_fd_pr__res_high_po w=1.41 l=122 $ 28 kOhm, 170 um2 for 0.16 % matching per resistor
xrbottom ref_half vss vss sky130_fd_pr__res_high_po w=1.41 l=122 $ matches xrtop
xchalf ref_half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against comparator kickback

* WIRING
cw_mid mid vss 1f

.ends duty_detector
