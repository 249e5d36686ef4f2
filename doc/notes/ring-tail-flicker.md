# Ring jitter from the flicker of the tail sources

## What failed

The jitter model put the integrated jitter from 10 kHz to 50 MHz, at 800 MHz from 100 MHz, above the
specification's 10 ps at every corner. Its sources come from schematic noise runs at the lock point
that the band rule picks; the loop comes from the rough parameter files in `tests/fixtures/`, so
the figures are provisional.

| Corner | Band, vctrl | Total | Ring | Filter resistor | Pump | Rest | Ring flicker share | Free ring at 1 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 1, 0.817 V | 13.2 ps | 13.1 ps | 1.5 ps | 0.6 ps | under 0.3 ps each | 68 % | -86.0 dBc/Hz |
| ss_hot | 0, 0.920 V | 17.8 ps | 17.7 ps | 1.8 ps | 0.7 ps | under 0.4 ps each | 52 % | -83.4 dBc/Hz |
| ff_cold | 2, 0.860 V | 11.8 ps | 11.7 ps | 1.2 ps | 0.5 ps | under 0.2 ps each | 79 % | -87.0 dBc/Hz |

The jitter budget ("DDR3 PHY clock PLL: architecture", Budgets) gives the ring 6 ps, which needs
about -94 dBc/Hz at 1 MHz.

## Cause

- The ring gives almost all of the jitter, and half to four fifths of the ring's jitter power is
  flicker noise upconverted through the mean of its ISF.
- The flicker comes from the tail current sources, not from the pair. At tt the replica's copy of
  the tail (xmrt) gives 54 % of the ring's jitter power, nearly all of it flicker, and the four
  stage tails (xmt) 21 %, of which 12 % is flicker. The pair's flicker (xmip, xmin) is under 1 %.
  The other corners are alike.
- The replica loop copies its own tail's noise onto vbn, so every stage's tail moves with it. Its
  <g> adds in amplitude over the four stages, so it counts 16 times where a stage's own tail counts
  4 times.
- Lengthening the pair to 0.3 um, as the design review's finding 16 proposes against flicker,
  would gain at most about 1 % of the ring's jitter power. A vco run with that pair (and the replica's copy of it) at ss_hot read the
  fastest band at 1131 MHz at 0.5 V and 808 MHz at 0.8 V, against 1453 and 1004 MHz with the
  present cell.

## Fix

We tried five changes, all in the delay cell and the replica bias, as a trial. The vco bench stopped at one point at tt or at ff_cold with each candidate (below), so they were never put in as they stand here. The cells as built are in the section "The scaled ring, as built".

| Device | Was | Now | Why |
|---|---|---|---|
| Stage tails (xmt) and the replica's copy (xmrt) | w=8 l=0.5 | w=32 l=2 | 16 times the area at the same W/L, for the tails' flicker; vbn at vctrl 0.5 V falls from 1.17 to 1.08 V at tt, so the bias point holds |
| Replica half buffer (xmrd, xmrc, xmri, xmrt) | one copy | two copies | the replica's own noise reaches vbn at half the power, because its current and its noise current both double |
| Replica amplifier pair and mirror (xma1 to xma5) | 5 uA a side | 20 uA a side, pair w=16, mirror w=8 | a quarter of the pair's thermal noise power on vbn; the mirror is widened with the current so the input still reaches 1.3 V |
| Compensation (xcc) | 370 fF | 810 fF (w=l=20) | holds the replica loop's bandwidth with the pair's higher gm |
| Band capacitors | 27, 53, 107 fF | 30, 62, 118 fF | the long tails track the replica better and made the ring 10 % faster at mid vctrl, which moved the 50 MHz lock points away from the hold preset and the lock time over 20 us; the middle bit gets 4 % more for the slow corner |

Each step was judged with the model bench (schematic block runs, the model's own loop parameters).

| Step | Corner | Jitter | Ring | Flicker share | Free ring at 1 MHz | Lock time | Phase margin |
|---|---|---|---|---|---|---|---|
| Cells as they were | tt | 13.27 ps | 13.17 ps | 68 % | -85.9 dBc/Hz | 18.97 us | 72.1 deg |
| Tails w=32 l=2 alone | tt | 10.64 ps | 10.49 ps | 26 % | -87.9 dBc/Hz | 20.33 us | 70.7 deg |
| Tails, band capacitors x1.1 | tt | 10.46 ps | 10.32 ps | 27 % | -88.0 dBc/Hz | 18.97 us | 70.6 deg |
| Tails, capacitors, amplifier x4 (xcc 1.85 pF) | tt | 9.39 ps | 9.23 ps | 33 % | -88.9 dBc/Hz | 18.95 us | 70.6 deg |
| The same | ss_hot | 13.59 ps | 13.38 ps | 16 % | | 20.41 us | 68.3 deg |
| The same | ff_cold | 7.62 ps | | 49 % | | 18.97 us | 75.6 deg |
| Also two replica copies, middle bit +4 % (xcc 1.85 pF) | tt | 8.46 ps | 8.28 ps | 25 % | -90.0 dBc/Hz | 17.55 us | 70.5 deg |
| The same | ss_hot | 12.57 ps | 12.35 ps | 12 % | -87.6 dBc/Hz | 19.03 us | 68.2 deg |
| The same | ff_cold | 6.42 ps | 6.27 ps | 39 % | -92.6 dBc/Hz | 18.95 us | 75.2 deg |
| The same with xcc 810 fF | tt | 7.87 ps | 7.68 ps | 21 % | -90.6 dBc/Hz | 17.55 us | 70.9 deg |

The lock time moves in steps of about 70 reference cycles (1.4 us): with the ss_hot parameters
of the fourth step scaled 1 % slower it read 19.03 us instead of 20.41 us, and the ff_cold
parameters scaled 2 % slower read 20.37 us. The 50 MHz lock point has to stay within about 20 mV
of the hold preset at every corner, which is why the band capacitors were trimmed by corner.

The vco bench with xcc at 1.85 pF stopped at tt in band 6 at 1.3 V, where the converter gave 2
edges for 3 ring cycles in the short run of that point. The same cells with the former amplifier
stopped at the same point (4 edges for 3 cycles), while the tails and capacitors alone and the
final cells with xcc at 810 fF passed. The point is marginal in the bench's count of edges, not
in the ring, whose swing there is 0.43 V. The cells with xcc at 810 fF passed the vco bench at
ss_hot (range_bottom 23.6 MHz, range_top 1435 MHz, band_overlap 83.1 %, band_reach 1.300) and
at tt (33.2 MHz, 2016 MHz, 83.8 %, 1.402), and stopped at ff_cold, where band 0 at 1.2 V and band
1 at 1.3 V did not oscillate. The vco bench of the cells as they were was run at tt only
(34.4 MHz, 2026 MHz, 85.5 %, 1.514), so whether those ff_cold points oscillated before is not
known here. The model bench at ss_hot and ff_cold and the supply bench were not run on these cells.

We kept vbn unfiltered. A series resistor between the replica and the stage tails would filter
only above its pole, and the pole has to stay several times above the loop's crossover (1 to 2.2
MHz) to keep the phase margin, where little of the ring's jitter remains. The resistor's own
thermal noise would also reach the four tails together. A few hundred ohms already match the
replica's noise on vbn.

## The scaled ring, as built

The trial above left ss_hot at 12.6 ps, where the ring locked in band 0 at vctrl 0.95 V and the
stage's own thermal noise led. Tail area cannot reach that, so the whole ring was scaled as well.

- Every device and capacitor of delay_cell is three times its first size: loads w=9, pair w=12,
  band capacitors 81, 159 and 321 fF with switches to match. Current and capacitance rise together,
  so the band plan stays and the noise power of every device falls to a third against the charge
  it moves.
- The tails are w=48 l=1, twelve times the first tail's area at three times its W/L. We took l=1
  rather than the trial's l=2, because the tails' gate capacitance sits on vbn and the replica loop
  could not hold its margin with 48 times the area there.
- The replica half buffer is two copies of the scaled half, device for device, and its amplifier
  runs at 20 uA a side (pair w=16, mirror w=8).
- The tails put 1.7 pF on vbn. The compensation capacitor is 3.2 pF, xmnd is half a tail (w=24
  l=1) so that vbn's pole follows the tails as they starve, and xmpa is w=20. The replica loop's
  figures are in the design note "Replica-bias loop had no phase margin".
- The ring's wire loads were scaled with it (15 fF on each output).

The model bench (`signoff sim signoff/pll.toml model --corner tt,ss_hot,ff_cold --samples 0`,
schematic ring, extracted pump, loop from the bench's own block runs) reads:

| Corner | Lock point | Jitter | Ring | Filter resistor | Pump | Ring flicker share |
|---|---|---|---|---|---|---|
| tt | band 1, 0.866 V | 4.96 ps | 4.67 ps | 1.39 ps | 0.86 ps | 29 % |
| ss_hot | band 1, 0.705 V | 6.25 ps | 5.96 ps | 1.54 ps | 1.00 ps | 14 % |
| ff_cold | band 2, 0.886 V | 4.13 ps | 3.94 ps | 1.07 ps | 0.62 ps | 46 % |

The faster first bands moved the ss_hot lock point from band 0 at 0.95 V to band 1 at 0.705 V,
where the ring is far less starved. The ring and its replica take 7.8 mW at the hold voltage at tt
(5.8 mW at ss_hot, 10.5 mW at ff_cold, vco bench), against 2.4 mW before, and the loop bench at
tt reads 10.2 mW for the whole PLL.

| Attempt | tt | ss_hot | ff_cold | Why it was left |
|---|---|---|---|---|
| Loop gain raised alone (pump code 3, R 1.27 kOhm, C1 374 pF) | 11.8 ps | 17.6 ps | 9.7 ps | the ring unchanged; last CI run |
| Tails w=32 l=2, two replica copies, amplifier x4, xcc 810 fF (the trial above) | 7.9 ps | 12.6 ps | 6.4 ps | ss_hot over the limit; the vco bench stopped at ff_cold |
| Ring x3 with tails w=96 l=2 | | | | the replica loop had no phase margin with 6.4 pF on vbn, so it was not run further |
| Ring x3 with tails w=48 l=1 (as built) | 4.96 ps | 6.25 ps | 4.13 ps | |

The first row comes from the CI run of the matched-window pump. The trial's figures were made with
the loop parameters of its time, the others with the loop as it is now.

## Measurement notes

- The ring's period in the kicked run differs by a few parts in 10^4 from the free run's, because
  the kicks force other time steps, and it still creeps over the first 40 cycles. Read against the
  free run's period, every kick showed an extra -1.8 ps. The bench now fits the period around each
  kick in the kicked run itself.
- The kicks resolve the ISF's sharp steps too coarsely for its mean, which is a small remainder of
  large positive and negative parts. At tt the kicks gave 136 s/C against 212 s/C from the ring's
  period with 5 uA into the node either way (20 uA either way gave 210 s/C). The model takes the
  ISF's shape from the kicks and its mean from the steady-current runs.
- A DC servo that puts each edge block at its switching point settled at ss_hot with the D2S input
  hundreds of volts high. The servo is now bounded to 0.5 V about its start, and the bench checks
  that every servoed node sits at half the supply.
