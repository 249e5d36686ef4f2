# Bias start-up from a supply ramp

## What failed

With vdd ramped from zero, the bias sat at 59 nA instead of 10 uA. It had only worked in the pump bench because the DC operating point found the running state.

## Cause

The start-up device was a pfet from vg to ground. It can pull vg down only to one pfet threshold, about 0.9 V, which leaves the 2 um main pfet below its own threshold. The amplifier's tail is mirrored from vg, so it was off as well.

## Fix

An nfet now pulls vg down, driven through an inverter from a sense node. The sense node is loaded by a 500 kOhm xhigh_po resistor and fed by a copy of half the main current. Once current flows, the sense node rises near vdd and the kick turns off. The bias now starts within 200 ns of the ramp. The pump's own reference loop (vnc and vbp) starts from a weak long pfet and takes until about 820 ns at typical. At ss_hot it has not settled within 1 us, and the bias bench prints 999 ns there. A stronger pull-up was tried, but its current adds to the vnc branch and moved every null by about +150 ps, so it was taken out again.

# Start-up at the slow crossings

## What failed

The design note "Runs at the crossings" found the pump's reference 1.3 to 1.5 us late at slow devices, and the design review's finding 37 asks for it within 1 us of the supply ramp. On the cells as they stand now, only slow and cold still fails. With power-down held low in a copy of the bench deck, its reference settles 1032 ns after the ramp starts, and slow and hot settles at 864 ns.

| Corner | ib_cp_ua | ib_cp_after_pd_ua | startup_from_ramp_ns | startup_from_pd_ns |
|---|---|---|---|---|
| tt | 9.77 | 9.77 | 701 | 16.5 |
| ss_hot | 7.74 | 7.74 | 886 | 30.2 |
| ff_cold | 12.29 | 12.29 | 532 | 10.5 |
| ss_cold | **1.34** | 8.37 | **999** | 19.3 |
| ss_rc_low | 10.21 | 10.21 | 756 | 33.3 |
| ff_hot_low | 9.76 | 9.76 | 604 | 23.4 |
| ff_rc_high | 9.25 | 9.25 | 607 | 13.4 |

We ran `signoff sim signoff/pll.toml bias --corner tt,ss_hot,ff_cold --samples 0` and `signoff sim bench/crossings.toml bias --corner ss_cold,ss_rc_low,ff_hot_low,ff_rc_high --samples 0`. Both ran the bias as schematic and the pump as extracted. The bench prints 999 ns when the current has not settled by 1 us.

## Cause

The bias is not the slow part. Its own loop settles by 200 ns at every corner and sources its full current into ib. The pump's ib branch cannot sink that current until vnc is up, because every path from ib passes through a cascode whose gate is vnc. So ib charges to vdd by about 500 ns, and the bias's output device runs out of headroom.

- vnc then climbs only on the weak long pfet's current, at 0.9 V/us at slow and cold and 1.3 V/us at tt.
- The vnc and vbp loop regenerates once vnc reaches about 0.65 V. That happens near 800 ns at slow and cold, and vbp falls by 1 us.
- We held ib at vdd and at 1.0 V with a source in place of the bias, in a copy of the bench deck at slow and cold. vnc and vbp followed the same path within 10 mV, and vbp reached 0.61 V at 1000 ns in both. No current or voltage that the bias can put on ib brings the loop up sooner.
- ib couples to vnc through under 1 fF and to vbp through 3.5 fF of the extraction, against about 1 pF and 2.5 pF on those nets. A kick through ib moves them by a few millivolts.

## What a fix needs

The fix has to start the vnc and vbp loop inside the pump. It must also stop once the loop runs, since a standing pull-up on vnc moved every null by about +150 ps.

We tried one such start-up in a scratch copy of the extracted pump, built like the bias's own. A quarter-leg pfet (w=4 l=1) on vbp feeds an xhigh_po resistor of about 1 MOhm. A minimum inverter reads that node, and an nfet (w=0.42 l=1) pulls vbp down while no current flows. With it, the bias bench settled in 195 to 216 ns at all seven corners, with ib_cp_ua and the power-down figures unchanged. vnc, vbp and vpc at 2.95 us matched the unchanged pump to five digits at tt and ss_hot. Inside the pump, vnc and vpc took until about 600 ns to settle from the kick's overshoot.

The start-up costs a sense current of about 2.5 uA and 4 um^2 of gate on vbp. It needs a redrawn and re-extracted pump, and the pump bench must show that its nulls did not move.

## Fix as built

The start-up is now part of the pump, in the schematic and in the layout. It is the circuit tried above with one change for power-down.

- xpsense (w=4 l=1) copies a quarter of an M5 leg's current from vbp into sense.
- xrsense, an xhigh_po resistor of w=0.69 and l=344 (about 1 MOhm), loads sense. It holds sense above the inverter's threshold once the legs carry about a third of their current.
- xpinv and xninv, a minimum inverter, drive kick from sense.
- xnkick (w=0.42 l=1) pulls vbp down while kick is high. It returns to vss through xnarm (w=0.42 l=1), whose gate is ib.

The pump has no power-down input. In power-down the bias sources nothing, vbp drifts up and sense falls, so the kick as first tried turns on and holds vbp part way down. In a scratch copy of the bias bench deck, with the pump on a supply source of its own, the pump then drew 28 uA at tt and 20 uA at slow and cold in power-down, against 3.4 and 2.9 uA without the start-up. xnarm stops this. In power-down ib decays slowly from its running level. It sits at 0.32 to 0.53 V 0.9 us into power-down at the seven corners, which leaves xnarm off, and keeps falling. During a start from the ramp ib climbs towards vdd, since the pump cannot yet sink the bias's current, and xnarm conducts.

We also tried returning the kick to vnc instead of vss, which would lift vnc as it pulls vbp down. With a stronger kick nfet it held vbp and vnc together near 0.63 V at slow and cold, a second stable state in which the pump never started. The kick therefore returns to vss.

The layout draws the start-up as a block of its own, left of the met3 risers and below the channel above the capacitors, with its own rows, rings and channels. It is placed after the pump is routed, and vbp, ib, vdd and vss reach it through their risers, extended down to its tracks. Every shape of the earlier GDS is still present in the new one. The resistor is one poly snake of 16 bars, drawn as the kit draws this width. We first drew it as 16 separate bars joined in met1. The pump alone bench then stopped on an error from the resistor model's voltage term ("out of range for ^") in its DC sweeps, while the same resistor as one device converged.

## Figures of the built start-up

DRC and LVS pass (`signoff run signoff/charge_pump.toml --only drc,lvs`, 113 devices and 11 ports). Both layout faults are still caught by LVS (`signoff run signoff/charge_pump.toml --only faults`). The pump's bounding box grew from 29,815 to 36,810 um^2.

Bias bench, bias as schematic and pump as extracted from the new layout (`make pex`, then `signoff sim signoff/pll.toml bias --corner tt,ss_hot,ff_cold --samples 0` and `signoff sim bench/crossings.toml bias --corner ss_cold,ss_rc_low,ff_hot_low,ff_rc_high --samples 0`):

| Corner | ib_cp_ua | ib_cp_after_pd_ua | ib_cp_in_pd_na | startup_from_ramp_ns | startup_from_pd_ns |
|---|---|---|---|---|---|
| tt | 9.77 | 9.77 | 0.076 | 430 | 16.5 |
| ss_hot | 7.74 | 7.74 | 0.138 | 533 | 30.0 |
| ff_cold | 12.29 | 12.29 | 0.058 | 194 | 10.5 |
| ss_cold | 8.37 | 8.37 | 0.067 | 509 | 23.3 |
| ss_rc_low | 10.21 | 10.21 | 0.139 | 444 | 33.3 |
| ff_hot_low | 9.76 | 9.76 | 0.128 | 409 | 23.4 |
| ff_rc_high | 9.25 | 9.25 | 0.058 | 195 | 13.4 |

Every corner now settles within 1 us, the slowest at 533 ns. The power-down figures match the earlier table, apart from startup_from_pd_ns at slow and cold, where the earlier pump had not yet started when power-down began. The start is later than the 195 to 216 ns of the trial, because the kick now waits for ib to rise.

In the scratch copy of the bench deck with the new extraction, the pump draws 2.85 to 7.68 uA in power-down against 2.85 to 7.56 uA before. Of that rise the start-up's own branches carry 32 to 51 nA in the sense pfet and 2 to 8 nA in the kick path (schematic start-up on the earlier extraction). In operation the sense branch costs 1.3 to 2.0 uA.

Pump alone at tt, extracted (`signoff sim signoff/charge_pump.toml pump_alone --corner tt --samples 0`): iup_0v9_ua 59.936, idn_0v9_ua 60.044 and up_down_mismatch_max_pct 0.6645, the same as on the earlier extraction.

Pump bench nulls in ps at code 3, extracted, before and after (`signoff sim signoff/pll.toml pump --corner tt,ss_hot,ff_cold --samples 0`):

| Corner | Extraction | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|---|
| tt | earlier | 3.81 | 1.36 | 2.12 | 3.36 | -7.20 |
| tt | with start-up | 3.78 | 1.40 | 1.72 | 3.13 | -6.79 |
| ss_hot | earlier | 15.76 | 9.83 | 10.98 | 9.98 | -28.90 |
| ss_hot | with start-up | 15.76 | 10.01 | 11.21 | 10.82 | -28.94 |
| ff_cold | earlier | -7.25 | -7.81 | -7.72 | -6.56 | -7.13 |
| ff_cold | with start-up | -7.47 | -7.62 | -7.18 | -6.56 | -6.59 |

The up and down currents agree within 3 ppm and the idle currents within 0.001 pA, and every null agrees within 0.9 ps. The extraction changed only on the bias and supply nets, with ib to vss up 5.8 fF, vbp to vss up 3.2 fF and vbp to vdd up 1.0 fF. Every coupling of the steering and switch nets is unchanged.

A draft of the block placed 0.27 um higher gave the same couplings within 0.03 fF but moved the ff_cold null at 1.3 V by +1.6 ps. We checked that on scratch copies of the earlier extraction at ff_cold.

- Putting the draft's devices in the earlier netlist order gave the same nulls to the last digit, so the order is not the cause.
- ib to vss raised by 5.8 fF alone moved the 1.3 V null by +0.9 ps, and raised by 58 fF by +0.6 ps. vbp to vss raised by 32 fF moved it by +1.6 ps and the 0.7 V null by -0.6 ps.
- 1 aF more on vbp, or 8.8 fF more from vdd to vss, left every null unchanged.

A change of a few femtofarads on the bias nets thus moves the nulls at ff_cold by up to about 1.6 ps, with no trend in size or sign. We read shifts of that size as the bench's numerical scatter rather than an effect of the start-up.
