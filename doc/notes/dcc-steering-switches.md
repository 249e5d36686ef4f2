# Trim code went backwards at slow and cold

## What failed

The dcc bench at the ss_hot corner moved to -40 C (ss, 1.71 V) gave a duty that fell by 3.6 % from code 31 to code 32, by 2.1 % from 47 to 48 and by 0.7 % from 15 to 16. A successive approximation cannot recover from a code that runs backwards.

## Cause

Each weight reaches the pull-down side through a pfet_01v8_lvt switch whose gate is at ground and whose source is the down node, near 0.8 V. At ss and -40 C that leaves about 0.25 V of overdrive, and the 2 um switch could not pass the 28 uA of the code5 weight. The weight fell out of saturation, so a clear upper bit gave the pull-down side less than its share.

## Fix

The switches of bits 3, 4 and 5 now scale with their weights (nfet 2, 4 and 8 um, lvt pfet 4, 8 and 16 um). The slow and cold case is monotonic, with its smallest step 0.37 % and steps of 0.40 to 0.45 % around code 32. At tt the smallest step rose from 0.16 % to 0.28 %, because the code5 weight had also been slightly starved there.
