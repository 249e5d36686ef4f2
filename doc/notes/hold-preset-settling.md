# Hold preset too slow from either rail

## What failed

With the filter referenced to vdd, every cold start leaves vctrl near vdd, and the sequencer allows 3 us of hold before the first count. The landed hold path (nfet switches to a 4/9 tap of a resistor divider) did not bring vctrl within 10 mV of its preset in 8 us at any corner: at tt it ended at 785 mV from 0 V and 838 mV from vdd (loop_filter bench, schematic).

Two first cuts of the new preset also missed:

- A follower driving vctrl and the zero node through transmission gates of w=20/40 um settled in 4.8 us from vdd at tt. The gates' resistance in series with C1 (about 1 kOhm and 1 nF) set a 1 us time constant.
- Regular-threshold transmission gates leave a dead band near 1.1 V at 1.71 V and -40 C, where neither the nfet nor the pfet has enough gate drive.
- An nfet input pair for the follower does not work at 0.65 V, which is where the preset sits with slow devices at -40 C.

## Cause

An nfet switch has only vdd minus vhold of gate drive, and the 1 nF of C1 must move by about 1 V. A buffer's own slew (about 1 mA) is enough, but only if nothing of about 1 kOhm sits between it and C1.

## Fix

- The preset is the drop of one lvt pfet like the ring's loads at about 100 uA, so it follows the loads' threshold. A current-mirror amplifier with a pfet lvt input pair and twentyfold output mirrors follows it and slews C1 at about 1 mA.
- The follower senses the zero node itself, so C1 is its dominant pole.
- A wide gate (regular nfet, lvt pfet, 40 um each) charges the zero node directly and a narrow one ties vctrl. While hold is low the preset node is clamped to vss, so the lvt pfets are reverse-biased and only the regular nfets leak into the filter.

The loop_filter bench now gives 1.3 to 1.9 us to within 10 mV from either rail at the three corners and 1.8 us with slow devices at -40 C and 1.71 V (schematic).
