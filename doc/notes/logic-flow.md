# Stock OpenROAD flow on the control logic

## What runs

`make flow` runs `python3 -m bench.flow`, which runs `flow/run.sh` into `build/flow/`. The script
calls the kit's stock OpenROAD flow (ORFS, platform sky130hd) through `make finish` with
`flow/config.mk`, so synthesis, floorplan, placement, clock trees, global and detailed routing and
the final report all run unchanged. The bench clears `build/flow/` first, so no report of an
earlier run can be read.

- Synthesis reads every file in rtl/ with the slang frontend of ORFS (`SYNTH_HDL_FRONTEND = slang`),
  top pll_ctrl.
- Corners: `CORNERS = slow fast`, slow on `sky130_fd_sc_hd__ss_100C_1v60`, fast on
  `sky130_fd_sc_hd__ff_n40C_1v95`. Repair and the final report see both.
- Margins: `HOLD_SLACK_MARGIN` and `SETUP_SLACK_MARGIN` of 0.1 ns.
- Derate: `set_timing_derate -early 0.95` and `-late 1.05` in `flow/pll_ctrl.sdc`.
- Clocks: ref_clk and fb_clk at 10 ns, the fastest reference and the divided ring at most, with
  0.25 ns of uncertainty. The two domains are asynchronous clock groups: every crossing in the RTL
  goes through sync_bit, and the reference side reads the fb_clk count only after the fb_clk side
  has dropped busy.
- Ports: inputs and outputs take 20 % of the reference period, inputs driven by a buf_2, outputs
  loaded with 10 fF.
- Floorplan: 45 % core utilisation, which gave a die of 144.8 um square.

The stock final report gives only the worst slack over both corners. A hook at its end
(`POST_FINAL_REPORT_TCL`, `flow/corners.tcl`) writes the worst setup and hold slack of each corner
to `6_corners.rpt` after extraction. The bench prints these, and the worst over both, which must
agree with the flow's own `finish__timing__setup__ws` and `finish__timing__hold__ws` within 2 ps.
Route violations are `detailedroute__route__drc_errors` from the detailed route's metrics. A missing
file, an unparsed line or a failed or timed-out flow ends the bench with no figure.

## Figures

Last run: `signoff sim signoff/pll.toml flow -j 1`, run2 under `/work/runs/flow`, 1,352 cells of
which 170 are flops.

| Figure | slow | fast | Worst |
|---|---|---|---|
| Setup slack (ns) | 1.282 | 4.672 | 1.282 |
| Hold slack (ns) | 0.744 | 0.096 | 0.096 |
| Route violations | | | 0 |

All three rows of the flow pass. The fast corner's hold slack sits at the repair margin.

## Run time

| Run | Utilisation | Wall (min) | CPU (min) |
|---|---|---|---|
| run1 under signoff | 35 % | 3.55 | 5.30 |
| direct, three cores | 45 % | 2.47 | 4.20 |
| run2 under signoff | 45 % | 2.97 | 5.10 |
| direct, three cores | 55 % | 3.31 | 5.73 |

The direct run is `make finish` with the same configuration into a scratch folder, timed by the
shell. The CPU time is the flow's children as the bench counts them. It sits at the flow's 5-minute
cap ("DDR3 PHY clock PLL: architecture", Benches and CI) and moves by about a minute between runs
with the same layout and figures, so the routing threads seem to spend more while the machine is
loaded. The 35 % layout on one core took 5.6 minutes of CPU against 5.3 on three, so fewer threads
do not help. At 55 % detailed routing took longer again (118 s of wall time), so 45 % stays.

## Failures met

- The first run, at 35 % utilisation, took 5.3 minutes of CPU. Cause: pin access runs twice (global
  and detailed routing) at about a minute each, and detailed routing on the larger die took most of
  the rest. Fix: 45 % utilisation, which shortened detailed routing from 129 to 76 s of wall time
  with no routing violation and setup slack 0.07 ns lower at the slow corner.

## Not run

- `make lvs` of ORFS, which fails as installed.
- The port budgets of the clock tree that `signoff help closing` describes (`SKIP_CTS_REPAIR_TIMING`
  with repair in `POST_CTS_TCL`); the flow repairs with the stock steps.
- The flow's GDS was not judged by signoff's DRC or LVS, nor its timing by signoff's own timing check.
