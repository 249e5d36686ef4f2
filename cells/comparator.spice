.subckt comparator vdd vss inp inn swap clk out

* INPUT SWAP
* Swap high exchanges the inputs ahead of the pair, so out is then high when inn is above inp.
xmsn swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xmsp swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
xmtpan inp swap_b a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes mid supply, carries no dc current
xmtpap inp swap a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cancels most of the nfet's charge injection
xmtnbn inn swap_b b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmtpan
xmtnbp inn swap b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmtpap
xmtnan inn swap a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmtpan
xmtnap inn swap_b a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmtpap
xmtpbn inp swap b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmtpan
xmtpbp inp swap_b b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmtpap

* BIAS
xrbias vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=55.2 $ 56 kOhm, about 20 uA
xmbias nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half the tail
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 40 uA, stays saturated with 0.35 V across it

* PREAMPLIFIER
* The latch offset is divided by the gain of about 9 here, and the pair also keeps the latch
* kickback off the averager.
xmina oa a tail vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 24 um2 for 1 mV sigma across the pair
xminb ob b tail vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches xmina
xrla vdd oa vss sky130_fd_pr__res_high_po w=1 l=120 $ 39 kOhm, 120 um2 for 0.2 % matching
xrlb vdd ob vss sky130_fd_pr__res_high_po w=1 l=120 $ matches xrla

* LATCH
xmlt lt clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluates while clk is high
xmla xa oa lt vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ longer than minimum to keep its offset small after the preamplifier
xmlb xb ob lt vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xmla
xmna da db xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xmnb db da xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xmpa da db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xmpb db da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xmrda da clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, has 40 ns
xmrdb db clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
xmrxa xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets the inner node to avoid memory between decisions
xmrxb xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xmrxa

* HOLDING LATCH
* The latch outputs are buffered before the nor pair. Loading them with the pair directly
* made the load depend on the held state, which gave about 1 mV of hysteresis at the input.
xmian sa da vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal light load on both latch outputs
xmiap sa da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice xmian
xmibn sb db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xmian
xmibp sb db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmiap
xmq1n out sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, sa high clears out
xmq2n out out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xmq1p q1 sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the width
xmq2p out out_b q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xmr1n out_b sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, sb high sets out
xmr2n out_b out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xmr1p r1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xmr2p out_b out r1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor

* WIRING
cw_swap_b swap_b vss 1f
cw_a a vss 1f
cw_b b vss 1f
cw_nb nb vss 1f
cw_tail tail vss 1f
cw_oa oa vss 1f
cw_ob ob vss 1f
cw_lt lt vss 1f
cw_xa xa vss 1f
cw_xb xb vss 1f
cw_da da vss 1f
cw_db db vss 1f
cw_sa sa vss 1f
cw_sb sb vss 1f
cw_q1 q1 vss 1f
cw_r1 r1 vss 1f
cw_out_b out_b vss 1f

.ends comparator
