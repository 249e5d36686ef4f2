# Lock before the duty trim had settled

## What failed

The duty search started as the sequencer entered LOCKED, and lock was the only status that the PHY
could wait for. For the 240 reference cycles of the search (4.8 us at 50 MHz) both correctors
stepped through trial codes while lock was high. A loss of lock in the middle of the search left
its trial code on both correctors with duty_done low. The auto_duty bit was read only on entry to
LOCKED, so setting it later started no search while the correctors jumped to code 32, and clearing
it in the middle of a search let the search finish on the override's duty and report done on an
unrelated code.

## Cause

The duty search had a start and an abort tied to the sequencer's state but no notion of a code
that had settled, and nothing in the status said when the trim was over.

## Fix

- duty_search keeps a settled code, 32 from reset, which only a search that runs to its end
  replaces. An abort puts both correctors back on it. DUTY[13:8] reads it.
- The duty search is held in abort outside LOCKED and while auto_duty is clear, so every search
  that ends has run wholly under auto_duty.
- LOCKED starts a search whenever auto_duty is set and no search is running or done. That covers
  the entry into LOCKED and a later setting of auto_duty.
- STATUS.ready, and the ready port of pll_ctrl, rise once lock holds and the search is done, or
  with lock when auto_duty is clear, and fall with lock. It is the signal that the PHY waits for.

## Results

The logic bench, run alone on this change with the committed case files (pll_ctrl in Icarus
against the model), passed its 143 cases, among them ready_after_duty_done at every corner at 50
and 100 MHz, duty_search_lost_lock, duty_search_auto_duty_cleared,
duty_search_auto_duty_set_locked and ready_without_auto_duty. Five scratch copies of the RTL, each
with one part of the repair taken out (no return to the settled code, no abort on a cleared
auto_duty, ready equal to lock, no search started in LOCKED, the trial code in DUTY[13:8]), each
failed at least one of the new cases.

The lock-time sweep now runs every reference on to ready. From the committed case files ready
follows lock by 242 reference cycles at every reference and corner, and the time to ready from
reset release at 50 MHz is 19.13 us at tt, 19.37 us at ss_hot and 18.99 us at ff_cold, with lock
at 14.29, 14.53 and 14.15 us. The row ready_after_lock holds the lag within 256 cycles at every
corner in the model bench.
