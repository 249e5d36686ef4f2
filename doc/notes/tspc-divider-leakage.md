# TSPC divider leakage at fast and hot

## What failed

The first divider used the plain nine-transistor TSPC toggle with no keepers. It divided correctly from 40 MHz to 1.6 GHz at tt, ss_hot, ff_cold and slow and cold (ss, 1.89 V, -40 C). At fast and hot with low supply (ff, 1.71 V, 125 C) and a 40 MHz input, fb_clk chattered and the divider bench counted one failing frequency.

## Cause

Each stage of the chain doubles the hold time of the next. With a 40 MHz input the /8 stage is clocked at 10 MHz, so its dynamic nodes float for 50 ns, four times the 12.5 ns that the first stage sees. Three nodes float in normal operation:

- The input node, held low while clk is high, is charged by the off clocked pfet with nothing to hold it down. In the /2 stage it had already reached 0.37 V after 12.5 ns, close to the evaluate device's threshold.
- The precharged node, high while clk is high, leaks through the evaluate pair.
- The output node, floating while clk is low, leaks towards whichever rail is stronger.

## Fix

We gave each dynamic node a weak keeper, 0.42 um wide and 0.5 um long:

- An nfet gated by the precharged node from the input node to the foot of the evaluate pair, so it can pull down only while clk is high
- A pfet gated by the output node on the precharged node
- A feedback inverter from q onto the output node

After the fix the nodes of the /8 stage end each 50 ns hold within 5 mV of their rail at fast and hot. The divider passes at every corner and both crossings. The supply current at 800 MHz rose from 56 uA to 74 uA at tt, well inside the 0.5 mW budget.
