# Manual band out of reach gives no status

## What failed

With auto_band clear and a band that cannot reach the target, the loop stayed in CLOSE. Every lock window missed and neither lock nor cal_fail was set, because the lock time-out ran only with auto_band set.

The first version of the new case (band 7 by hand at 100 MHz) locked at every corner instead (model, pll_ctrl in Icarus). The model's tuning curve is extended past its last measured point at 0.5 V, so band 7 kept speeding up as vctrl fell toward 0 V, which the pump's compliance does not allow.

## Fix

- The time-out now runs in both band modes. With auto_band clear it keeps the band set by hand, sets STATUS.lock_timeout (bit 5) and stops with hold asserted. With auto_band set it still tries the other band of the bracket first, then sets cal_fail and lock_timeout together.
- The case holds band 7's curve flat below the hold voltage, as the lock time-out cases already do for the bands that they starve. At every corner lock_timeout is set at cycle 2180, lock never asserts, the band stays 7 and cal_fail stays clear (logic bench run of this change).
