# Band search raising cal_fail on a band that can lock

## What failed

The first logic bench run held cal_fail to a count below 48 or above 84 on the kept band's fourth
count, a full band step plus one count for bands 1.31 apart. Against the loop model with the ss_hot
parameters (rough first curves from the first landing's vco bench) it raised cal_fail at 100 MHz,
both in the cold start and in the band sweep, and never locked. Every other case passed
(`python3 -m tests.logic`, 2 of 58 cases missed; `signoff sim signoff/pll.toml logic` read
failures = 2).

## Cause

At 100 MHz and ss_hot, band 1 counts 51 at vhold, so the band rule keeps band 0, which counts 85.
Band 0 has to slow down 1.34 times, well inside its reach (4.7 to 6.7 times slower up to 1.3 V), but
85 is above 84. The landed bands are 1.14 to 1.79 apart at vhold, so a kept faster band can count
up to 56 x 1.79 = 100, and 84 fails good parts from about 91 to 100 MHz at ss_hot.

## Fix

The upper limit is now a full step of the widest measured band pair (1.79, bands 0 and 1 at tt)
plus one count: cal_fail above 116. The lower limit stays at 48, where band 0 would have to speed up
1.33 times, close to the 1.36 to 1.5 times that a band reaches below hold. With the new limit every case
passes, and ss_hot locks at 100 MHz on band 0 in 15.8 us. A band that counts inside the limits but
cannot reach the target still ends in cal_fail, through the lock time-out on both bands of the
bracket (case lock_timeout_cal_fail). The references out of reach in the bench moved to 3 and
300 MHz, outside the tt curves' 34 MHz to 2.03 GHz over 0.5 to 1.3 V, because band 7 reaches the
old 15 MHz case's 120 MHz.
