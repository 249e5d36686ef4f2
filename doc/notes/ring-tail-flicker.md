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

Not made yet. A noise run at tt on a copy of the cells with the stage tails and the replica's tail
at w=16 l=1 (the same W/L, four times the area) read 10.7 ps in all, 10.6 ps from the ring with a
flicker share of 44 %, and -88.1 dBc/Hz at 1 MHz. That ring ran 2.7 % faster at the same vctrl.
The replica's tail still leads there (30 % of the ring's power as flicker), ahead of the stage
tails' thermal noise (17 %) and the replica amplifier's input pair (12 %), so the tails and the
replica amplifier are where the remaining margin has to come from.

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
