# Dump follower drive

## What failed

The charge_pump block bench holds one side of the pump active in DC, so the other side's current flows into the dump node without a break. With mirror gain 4, the follower could not sink the 36 uA of up current near the top of the range. At 1.71 V the dump node rose 240 mV above the output at 1.15 V. nu followed it and M6 conducted, and the measured down current fell to 10 uA at 1.35 V.

## Fix

The output mirrors of both follower halves now have gain 8 with 10 uA tails, so each half can deliver 80 uA. The down current at 1.35 V now falls only to 17 uA at typical, 24 uA at ss_hot and 14 uA at ff_cold. It does not reach the full current, because near the top only the nfet half works. Under a full DC load the dump node still sits 60 mV above the output at 1.15 V and 185 mV above it at 1.25 to 1.35 V. In the pump bench, where the dump current alternates within each cycle and the 1 pF dump capacitor carries it, this does not show.
