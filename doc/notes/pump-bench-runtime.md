# Pump bench run time and settling

## What failed

The first pump bench searched each null with separate runs of four cycles each. It needed 17 transient runs and 5 min 49 s of CPU at typical, against a budget of one minute a sample. With the default reltol and a 50 ps step limit, the net charge also came out 0.25 fC (6 ps) off the value at a 2 ps step.

## Fix

- Each control voltage now takes two runs. The first measures cycle 1 at the guess less 40 ps and cycle 3 at the guess plus 40 ps, each after a cycle at the same skew. The second settles two cycles at the secant estimate and measures the third. With three cycles of settling instead of two the nulls at tt differed by at most 0.25 ps, and the bench took 15 % more CPU.
- The guess for each point is the null of the point before.
- `reltol=1e-4` with a 50 ps step limit is within 0.03 fC of the 2 ps result, and KLU is about 25 % faster than the default solver here.

The bench takes 80 to 110 s of CPU a sample, still over the budget. A gain taken from two skews in the same run read 20 uA at ss_hot against 29 uA from separate runs, because each cycle remembers the one before. Measuring each skew after a cycle at the same skew brought the two within a few uA.

## Scratch runs against the bench

`signoff sim` runs ngspice with `ngbehavior=hsa`, which picks model bins by finger width. Our scratch decks did not set it at first, and their nulls differed from the bench by 20 ps at typical and by up to 240 ps at ss_hot, 1.3 V. Scratch runs now use the same spinit.
