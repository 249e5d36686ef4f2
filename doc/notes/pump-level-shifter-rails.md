# Level shifter rails for the pump switches

## Ratioed shifter drifted across corners

The first level shifters set both gate levels by the on-resistance ratio of always-on pfets and nfets. At ff_cold the high level of the up switch gate came out only 70 mV above vpc, so M2 could not turn off. At ss_hot it was 0.8 V above. The idle level, which sets the steering-node swing and so the leakage of the output devices, moved by similar amounts.

We replaced the shifters with inverters whose dump-side rail comes from a copy of the switch on a poly resistor (vgl for the up side, vgh for the down side). The other level is clamped by a source follower. The swing of nu and nd now follows the drain drop and resistor ratio, not device ratios.

## Starved rail sink

The vgl stack ended in a 10 uA nfet unit whose drain sits near 0.25 V, below its saturation voltage. Its current dropped, so vgl rose and the up swing came out 0.18 V smaller than designed at every corner. The leakage of M6 grew to 130 nA at typical. The sink is now fed from a wide diode, so it stays saturated down to about 0.1 V.

## Rail impedance

Each gate transition dumps about 14 fC into vgl. Behind the replica diode was 65 kOhm of resistor, so the rail walked up by tens of mV over many cycles. At ss_hot the net charge per cycle was still drifting by 0.5 fC per cycle after six cycles. Both rails now run at four units with a quarter of the resistance and full-size switch copies. The charge per cycle settles within 0.05 fC by the third cycle.
