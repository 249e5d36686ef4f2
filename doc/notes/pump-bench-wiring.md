# Pump bench wired unlike the loop

## What failed

The first transistor loop at tt, run for 60 reference cycles after a 500 ps step, ended with
feedback 60 ps early and still drifting by about 1 ps every ten cycles. lock_typical missed at
59.9 ps. The pump bench at the same corner put the null between +17 and +28 ps over 0.7 to 0.9 V,
the opposite sign.

## Cause

pll_core feeds fb_clk to the PFD's ref input, because the ring slows as vctrl rises, so the up
pulse answers a feedback edge that comes early. The bench fed the reference to that input, and it
drove the feedback from a kit buffer with a 30 ps edge, where the loop's fb_clk comes from the /8
stage of the divider with a 70 ps edge.

With the bench wired as in pll_core, a scratch run at its null (tt, vctrl 0.82 V, feedback 39 ps
early) traced the two sides from input to output current:

| Step | Feedback side (up) | Reference side (dn) |
|---|---|---|
| input edge, 20 to 80 % | 70 ps | 30 ps |
| input to the PFD's first inverter output | 55 ps | 41 ps |
| PFD output to the switch gate's mid-swing | 123 ps | 78 ps |
| PFD output low to the gate back at mid-swing | 90 ps | 92 ps |

The up level shifter charges the gate of its switch through two series pfets and a source
follower, all 4 um wide, and this was 45 ps slower than the down shifter. Each delay that the up
side has in excess at turn-on shortens its current pulse, so the loop must lead with the feedback
edge by as much.

## Fix

- The pump bench now wires PFD, pump, bias and filter as pll_core does. Its feedback is the output
  of a tspc_div2 clocked like the /8 stage and loaded by the retimer, so fb carries the divider's
  own edge. Its null at 0.82 V moved to about -39 ps, against the loop's -60 ps at 0.6 us, of
  which about 20 ps was the loop's slow settling tail.
- The pull-up path of the up level shifter (xlsu_h, xlsu_1, xlsu_c) went from 4 to 8 um, and the
  dummy on up (xdum_pu) with it. The null near the lock voltage moved by +20 ps.
- The divider's output inverter went from 2/1 to 4/2 um. fb_clk now rises in 49 ps, the PFD's
  first inverter reads it 6 ps later than the reference instead of 14, and the null moved by
  another +9 ps. The divider bench still divides from 40 MHz to 1.6 GHz at tt, ss_hot, ff_cold
  and fast devices at 125 C and 1.71 V.

After the fix the bench reads -10 ps near 0.82 V at tt, and the loop run of 80 reference cycles
ends at -26 ps with a drift of +2.3 ps over its last ten cycles, towards the bench's figure
(CI run of `signoff run signoff/pll.toml`, schematic). Over the whole control range the
nulls are still far apart, which the note on the pump's static phase error records.

## The /8 stage's own clock

The /8 stage of the bench was first clocked by a kit buffer. It is now clocked by a tspc_div2 as
the divider's /4 stage, with that stage's wire load, and the skews are applied to the /4 stage's
clock. This moved the nulls at tt by less than 0.6 ps (schematic, `signoff sim` of the pump
bench without mismatch), so the buffer was not the missing part of the 35 ps. With this bench
and the pump of attempt 4, the bench's null at the loop's control voltage agrees with a 250-cycle
loop run within 4 ps (design note "Charge pump static phase error").
