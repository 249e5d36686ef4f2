# Pump series switches: failures on the way

The series switches M6s and M7s (see the note "Charge pump static phase error") took several fixes before the pump's nulls were centred. Each is kept here with its cause. Unless a run is named, the figures come from scratch decks of the pump and its bias, driven by kit buffers with the output held, at tt and 1.8 V (schematic).

## Slow turn-on behind the series switch

With M6s at w=8 and its gate swinging rail to rail, and the steering node nu idling 0.19 V below its active level, the up current took 640 ps from the up edge to reach 90 % of its DC value in the PFD block bench at tt. Setting the dump rails so that nu idles at its active level brought this to 450 ps.

The rest was the cascode source node. It idles 0.3 to 0.6 V below its active level, since a fixed-gate cascode only stops conducting about 0.45 V below its operating point at 125 C. When M6s closes, nuc and the channel of M6s take 10 to 15 fC from nu, and nu recovers through the cascode's transconductance. A small-signal run with the up side on gave 0.56 mS and a pole at 725 MHz, about 80 fF on nu and 40 fF on nuc. Neither a wider M6 nor a narrower one moved the pole, because most of that capacitance sits on the six long M5 legs.

We added two dummies driven against M6s, one on nuc (half size, from an inverter on gsu) and one on nu (on the M2 gate), so the charge that M6s takes at turn-on is returned at once. The charge that the nuc dummy gives and takes nets to zero over a cycle, because nuc drains into out either way. The nu dummy adds charge to every up pulse, and its width is one of the balance settings below.

## Dump switches left on by their clamps

The level shifters first stopped gu one nfet threshold below vdd and gd one low-threshold pfet threshold above ground. With nu now only 0.21 V below vdd, M2 saw 0.4 to 0.5 V of gate drive in its off state, and both clamps approached their levels over 1 to 2 ns, so M2 and M3 turned off slowly and leaked part of the pulse into the dump node. The dump switches now turn off at the rails. Their on level is still the contracted rail, which sets the idle level of the steering node.

## Unequal windows of the two sides

With gsu driven from up through one inverter, M6s turned on one stage before M2 turned off and off one stage before M2 turned on, while the down side has the opposite order. At the null the up window was 32 ps shorter than the down one and the nulls sat at -31 to -40 ps at tt (old pump bench, code 3). Driving gsu a stage later than gu brought the nulls at tt to -1 to +9 ps.

## Operating point lost at ff_cold

With gsu driven from up through three inverters, the pump bench that prices the null at 50 MHz could not find the operating point of its first null run at ff_cold ("singular matrix: check node xbias.dvb" during source stepping, then "Transient op failed"). The pump of the old topology converged in the same deck. The stages on up were the only change that mattered: a copy with them removed converged, so it is a convergence hazard of the whole deck rather than a property of the circuit. gsu now follows up_b through two stages, up carries only gate dummies, and the deck converges at all three corners.

## Start gap at slow and hot

The up side's series switch closes one stage after its dump switch opens. During that gap M5 charges nu, which is harmless while M5 stays saturated. With the first of the two stages made weak, to skew the up window, the gap grew at ss_hot and M5 lost current at vctrl 1.3 V, where it has only 0.2 V: the charge lost per up pulse rose by 1.2 fC at 1.3 V against 1.1 V, and the null there fell to -58 ps. The stages stay fast, and the balance between the sides is set by the loads on up and the width of the nu dummy instead.

## Reset pulse against the turn-on

The PFD block bench now measures the turn-on from the up edge at the pump's input until the output current reaches 90 % of its value 3.3 ns later. It gives 400 ps at tt, 630 ps at ss_hot and 200 ps at ff_cold, against reset pulses of 325, 437 and 242 ps, so the reset pulse is not twice the turn-on at any corner. The gain at the null stays at 0.91 to 1.0 of the DC current, because the charge that nuc takes at turn-on reaches the output after the pulse. We kept the reset delay, since a longer pulse only adds current-mismatch error.
