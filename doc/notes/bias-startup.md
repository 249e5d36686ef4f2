# Bias start-up from a supply ramp

## What failed

With vdd ramped from zero, the bias sat at 59 nA instead of 10 uA. It had only worked in the pump bench because the DC operating point found the running state.

## Cause

The start-up device was a pfet from vg to ground. It can pull vg down only to one pfet threshold, about 0.9 V, which leaves the 2 um main pfet below its own threshold. The amplifier's tail is mirrored from vg, so it was off as well.

## Fix

An nfet now pulls vg down, driven through an inverter from a sense node. The sense node is loaded by a 500 kOhm xhigh_po resistor and fed by a copy of half the main current. Once current flows, the sense node rises near vdd and the kick turns off. The bias now starts within 200 ns of the ramp. The pump's own reference loop (vnc and vbp) starts from a weak long pfet and takes until about 820 ns at typical. At ss_hot it has not settled within 1 us, and the bias bench prints 999 ns there. A stronger pull-up was tried, but its current adds to the vnc branch and moved every null by about +150 ps, so it was taken out again.
