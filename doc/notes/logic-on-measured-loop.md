# Logic bench on the measured loop parameters

## What failed

The logic bench first ran against rough loop parameters: tuning curves from the vco bench and the
cells' nominal filter, pump and delay. With the parameters that the model bench measures from block
runs at each corner (`make model-params`, tests/cases), three of its 61 cases miss (model, pll_ctrl
in Icarus):

| Case | Result |
|---|---|
| cold_start_ss_hot_100MHz | cal_fail, band 1 kept where the rule allows band 0 |
| band_sweep_ss_hot_100.00MHz | the same run |
| vctrl_start_0V | band 2 kept at 84 MHz (tt) where the rule allows band 1 |

## Cause

- At ss_hot and 100 MHz, band 1 counts 51 at hold (649 MHz), so the rule keeps band 0, which runs
  1086 MHz at hold and must slow 1.36 times to 800 MHz. Its lock voltage is 0.922 V against a hold
  voltage of 0.751 V. The model alone, started at hold on band 0, needs about 930 reference cycles
  before the first 64-cycle window whose errors all lie within a quarter period, so the sequencer's
  lock time-out of 1024 cycles ends first. The search then tries band 1, which locks near 0.60 V
  and needs about 790 cycles before its first good window, so it times out too and cal_fail is
  raised.
- In vctrl_start_0V the loop filter starts at 0 V and the hold path (1.03 kOhm on 0.98 nF at tt, a
  time constant of 1.0 us) brings vctrl only to about 0.76 V in the 3.6 us of hold at 84 MHz,
  against 0.786 V at hold. Band 2 then counts 56 or more instead of 54, enough to allow its climb,
  and is kept.

We changed one measured parameter at a time (model):

- With the hold path resistance halved at every corner, vctrl_start_0V passes and the two ss_hot
  cases still miss.
- Band 0 at ss_hot and 100 MHz reaches its first good window after 668 cycles with the pump current
  of icp code 3 in place of code 1, and after 389 cycles with the hold voltage 50 mV higher.

## Fix

Not made here, since the loop filter and the pump belong to other work in progress. The hold
preset should sit nearer the lock voltages that the band rule picks (the ss_hot preset is 4/9 of
1.71 V, 0.751 V, while band 0 locks at 0.922 V), and the hold path should settle vctrl from either
rail to within a few millivolts in the 3 us of hold, about 500 Ohm or less on the present filter.
The three cases stay in the logic bench as misses until then.
