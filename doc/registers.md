# Registers of pll_ctrl

The register block sits in the reference clock domain on a single-cycle port: `reg_addr[2:0]`, `reg_wdata[15:0]` and `reg_write` for writes, and `reg_rdata[15:0]` read back combinationally from `reg_addr`. Unused bits read as 0 and writes to them are dropped. The part starts itself, since enable and both searches are set from reset.

| Address | Register | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable | read/write | 1 | powers the core and runs the sequence, and clearing it aborts every search |
| 0 | CTRL | 1 auto_band | read/write | 1 | band from the band search, else from BAND[2:0] |
| 0 | CTRL | 2 auto_duty | read/write | 1 | duty code from the duty search, else from DUTY[5:0] |
| 0 | CTRL | 3 relock | read/write | 0 | after a loss of lock, hold, search and lock again |
| 1 | BAND | 2:0 override | read/write | 4 | band used with auto_band clear |
| 1 | BAND | 10:8 result | read only | 4 | band driven to the core |
| 2 | ICP | 1:0 icp | read/write | 3 | pump current code |
| 3 | DUTY | 5:0 override | read/write | 32 | duty code used with auto_duty clear |
| 3 | DUTY | 13:8 result | read only | 32 | last code of the duty search |
| 4 | STATUS | 0 lock | read only | 0 | the loop is locked |
| 4 | STATUS | 1 lost_lock | write 1 to clear | 0 | lock has been lost since the last clear |
| 4 | STATUS | 2 cal_fail | read only | 0 | the band search found no band that can reach the target |
| 4 | STATUS | 3 duty_done | read only | 0 | the duty search has finished |
| 4 | STATUS | 4 duty_fail | read only | 0 | the duty search ended at code 0 or 63 |
| 4 | STATUS | 5 lock_timeout | read only | 0 | the loop did not lock within the time-out after it closed |
| 5 | COUNT | 9:0 count | read only | 0 | last fb_clk count in a window of 64 reference cycles |

## Failure flags

The loop closes after the hold and, with auto_band set, after the band search. If lock has not asserted 2048 reference cycles later, the sequencer times out:

- With auto_band set, the other band of the search's bracket is tried once from hold. A second time-out sets both cal_fail and lock_timeout.
- With auto_band clear, the band set by hand is kept and lock_timeout alone is set.

After either failure the sequencer stops with hold asserted, so vctrl sits at the preset rather than at the pump's compliance. cal_fail and lock_timeout stay set until CTRL.enable is cleared and set again, which starts the whole sequence afresh.

The logic bench covers the manual case with a band held below its reach at every corner (cases manual_band_out_of_reach).
