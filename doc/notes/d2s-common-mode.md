# Converter duty collapsed at small swing

## What failed

The first d2s was a five-transistor amplifier (NMOS pair, PMOS mirror) followed by two inverters. Driven by a delay cell at vctrl 1.3 V and 40 MHz, its duty cycle was 72 % and its falling edge came 25 ns late.

## Cause

At vctrl 1.3 V the ring's common mode is about 1.5 V, so the pair's source sits near 0.9 V. The amplifier output cannot fall below that source, and the first inverter's trip point is near 0.9 V, so the output only just reached the trip point.

## Fix

The pair now has a diode load on each side, and the output is a separate branch: one diode's current is mirrored up into the output node and the other's is mirrored down through an NMOS mirror. The output node swings from rail to rail whatever the input common mode, and its rising and falling currents are matched. The pair's diodes are pfet_01v8_lvt so that the pair stays out of triode at 1.71 V.

| Case (d2s bench, tt) | Old duty | New duty |
|---|---|---|
| 1.6 GHz, band 0, vctrl 0.8 V | 51.9 % | 52.0 % |
| 400 MHz, band 4, vctrl 0.8 V | 49.5 % | 50.1 % |
| 40 MHz, band 7, vctrl 1.3 V | 72.6 % | 51.1 % |

The new converter is slower (240 to 290 ps from the ring's crossing to the output at tt, against 155 to 205 ps) and draws 130 to 200 uA.
