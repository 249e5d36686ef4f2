# Registers of pll_ctrl

The register block sits in the reference clock domain on a single-cycle port: `reg_addr[2:0]`, `reg_wdata[15:0]` and `reg_write` for writes, and `reg_rdata[15:0]` read back combinationally from `reg_addr`. Unused bits read as 0 and writes to them are dropped. The part starts itself, since enable and both searches are set from reset.

| Address | Register | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable | read/write | 1 | runs the sequence and powers the bias, pump and ring, and clearing it aborts every search. The converters, the duty correctors, the comparator, the detector and the loop filter's hold buffer stay biased while it is clear |
| 0 | CTRL | 1 auto_band | read/write | 1 | band from the band search, else from BAND[2:0] |
| 0 | CTRL | 2 auto_duty | read/write | 1 | duty code from the duty search, else from DUTY[5:0], and clearing it aborts a running search |
| 0 | CTRL | 3 relock | read/write | 0 | after a loss of lock, hold, search and lock again |
| 1 | BAND | 2:0 override | read/write | 4 | band used with auto_band clear. The loop rows hold in the band that the band search keeps, and another band that reaches the target can give a loop bandwidth above one twentieth of the reference |
| 1 | BAND | 10:8 result | read only | 4 | band driven to the core |
| 2 | ICP | 1:0 icp | read/write | 3 | pump current code |
| 3 | DUTY | 5:0 override | read/write | 32 | duty code used with auto_duty clear |
| 3 | DUTY | 13:8 result | read only | 32 | settled code, held by the correctors while no search runs |
| 4 | STATUS | 0 lock | read only | 0 | the loop is locked |
| 4 | STATUS | 1 lost_lock | write 1 to clear | 0 | lock has been lost since the last clear |
| 4 | STATUS | 2 cal_fail | read only | 0 | the band search found no band that can reach the target |
| 4 | STATUS | 3 duty_done | read only | 0 | the duty search has finished |
| 4 | STATUS | 4 duty_fail | read only | 0 | the duty search ended at code 0 or 63 |
| 4 | STATUS | 5 lock_timeout | read only | 0 | the loop did not lock within the time-out after it closed |
| 4 | STATUS | 6 ready | read only | 0 | lock holds and the duty trim has settled, the signal that the PHY waits for before it uses clk_out and clk90_out |
| 5 | COUNT | 9:0 count | read only | 0 | last fb_clk count in a window of 64 reference cycles |

## Ready and the duty trim

The duty search starts when the sequencer enters LOCKED with auto_duty set, and again whenever auto_duty is set while the loop stays locked. It steps both duty correctors through trial codes for about 240 reference cycles. STATUS.ready stays low until such a search has run to its end and rises together with duty_done. With auto_duty clear no search runs and ready rises with lock. Ready always falls with lock. The ready port of pll_ctrl follows STATUS.ready one reference cycle later, as the lock port follows STATUS.lock.

The settled code is the code that the correctors hold while no search runs. It is 32 from reset, and only a search that ran wholly under auto_duty replaces it. DUTY[13:8] reads it, also during a search. A loss of lock, a cleared CTRL.enable or a cleared auto_duty aborts a running search. The aborted search sets no duty_done, leaves the settled code as it was and returns both correctors to it. duty_done and duty_fail clear when a search starts, when lock falls and when auto_duty is cleared.

With auto_duty clear the correctors take DUTY[5:0] instead. Clearing auto_duty in the middle of a search therefore moves them to the override at once, and ready rises at once because lock holds. Setting auto_duty again while locked takes ready low at once and starts a new search. A search that ends at code 0 or 63 sets duty_fail together with duty_done, and ready still rises.

The logic bench covers these behaviours (cases ready_after_duty_done at every corner, duty_search_lost_lock, duty_search_auto_duty_cleared, duty_search_auto_duty_set_locked and ready_without_auto_duty).

## Failure flags

The loop closes after the hold and, with auto_band set, after the band search. If lock has not asserted 2048 reference cycles later, the sequencer times out:

- With auto_band set, the other band of the search's bracket is tried once from hold. A second time-out sets both cal_fail and lock_timeout.
- With auto_band clear, the band set by hand is kept and lock_timeout alone is set.

After either failure the sequencer stops with hold asserted, so vctrl sits at the preset rather than at the pump's compliance. cal_fail and lock_timeout stay set until CTRL.enable is cleared and set again, which starts the whole sequence afresh.

The logic bench covers the manual case with a band held below its reach at every corner (cases manual_band_out_of_reach).
