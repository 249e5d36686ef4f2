# Band capacitor bottom plates drifting

## What failed

The first closed loop at tt settled to about -250 ps of phase error and then crept back by only a
few picoseconds a cycle, far slower than the loop's bandwidth allows. The ring, run alone with the
loop's own loads at a fixed vctrl of 0.82 V, sped up by 0.18 % between 20 and 300 ns after it started
and was still speeding up.

## Cause

With a band bit low, the bottom plate of that band's MIM capacitor had no DC path. The operating
point left it near ground, and the output's swing coupled through the capacitor took it about
0.45 V below ground on every cycle, where the switch's drain junction conducts. The plate's average
then rose over microseconds as a clamp settles, and the junction capacitance in series with the MIM
changed with it. The loop saw this as a slow frequency ramp.

## Fix

Each bottom plate now has a weak pfet (0.42/2 um) to vdd, gated by the same band bit as its switch.
A switched-off plate then sits at vdd from the operating point on, its junction is reverse biased,
and the ring's frequency settles within 50 ns of start (805.13 MHz from 50 to 200 ns, within
0.01 %, at vctrl 0.82 V in band 1 with the loop's loads, tt). The pfet is long enough that the plate
still floats at the ring frequency.
