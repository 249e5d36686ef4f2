# Band search left running after enable is toggled

## What failed

With CTRL.enable cleared for one reference cycle at or after the band search's start, the sequencer went to OFF and then HOLD while the band search ran on. The new start pulse came while the old search was still busy and was dropped, and the old search's counts, taken while the new hold changed vctrl, decided the band.

We ran the new logic bench cases enable_toggle_band_search_tt and enable_toggle_band_search_ss_hot at 50 MHz on a scratch copy of the repaired RTL with the search abort and the idle wait taken out (model, pll_ctrl in Icarus, committed case files). All 22 runs missed:

| Toggle at cycle | tt | ss_hot |
|---|---|---|
| 0 to 3 | band 2 kept where the rule allows 3, first count after 0 to 3 cycles of hold | band 1 kept where the rule allows 2, the same |
| 4 and 5 | band 2 kept | band 1 kept |
| 6 to 10 | cal_fail, no lock | band 1 kept |

## Cause

A sub-search had a start but no stop, and the sequencer never asked whether it was idle. The band search and the lock detector also share one fb_clk count window, which could not be closed early.

## Fix

- The band search is held in abort whenever the sequencer is outside SEARCH, and the duty search whenever it is outside LOCKED. An aborted band search returns to idle and keeps its last results until the next start clears them.
- HOLD starts the band search only when the search is idle and enable is set, and stretches the hold until it is. CLOSE enters LOCKED and starts the duty search only when the duty search is idle.
- The count window takes an abort. It drops enable, drains the fb_clk side as usual so that the next count starts afresh, and gives no done.

With the repair, all 66 runs of enable_toggle_band_search and enable_toggle_duty_search at the three corners lock without cal_fail, and the duty search ends on the same code as without the toggle (logic bench run of this change).
