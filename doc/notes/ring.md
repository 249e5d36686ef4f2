# Ring oscillator, replica bias and converter

## Design

The ring is four delay_cell stages under one replica_bias (cells/ring.spice). Each stage is an NMOS pair on an NMOS tail, loaded on each side by a diode-connected pfet_01v8_lvt in shunt with an equal pfet_01v8_lvt whose gate is at vctrl. The output swings from vdd down to vctrl, so the frequency falls as vctrl rises. The stages are non-inverting and the loop closes with a crossing, so each stage adds 45 degrees and o3 lags o1 by a quarter cycle.

replica_bias copies one side of a delay cell with its input held high and sets vbn so that this copy's output sits at vctrl. Its amplifier runs from a poly-resistor bias, so the loop has no zero-current state. A small pull-down brings the bias up quickly after pd falls. When pd is high, vbn is pulled to vss and every ring output rises to vdd.

Each output carries binary-weighted MIM capacitors (81, 159 and 321 fF) that an nfet switches to vss when its band bit is high. Code 0 is the fastest band and code 7 the slowest.

The delay cell is three times its first size in every device and capacitor, with tails of twelve times the first tail's area, and the replica holds two copies of the scaled half buffer, so that the ring's thermal and flicker noise meet the jitter limit (design note "Ring jitter from the flicker of the tail sources").

d2s turns the ring's vdd-to-vctrl swing into a full-swing clock. Its pair has a diode load on each side, and the output node is fed by one side's current mirrored up and the other's mirrored down, so the output swings rail to rail at any ring common mode.

| Cell | Ports | MOSFETs | Other kit devices |
|---|---|---|---|
| delay_cell | vdd vss inp inn outp outn vctrl vbn band2 band1 band0 | 13 | 6 MIM |
| replica_bias | vdd vss pd vctrl vbn | 24 | 1 MIM, 2 poly resistors |
| d2s | vdd vss inp inn out | 13 | |
| ring (level) | vdd vss pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n | 76 | 25 MIM, 2 poly resistors |

## Tuning

The vco bench sweeps every band over vctrl 0.5 to 1.3 V in 0.1 V steps, with a d2s and a kit inverter on every stage, vctrl fed through 1.3 kOhm with 15 pF, and the band bits through kit buffers. All figures below are from the schematic with estimated wire loads (`signoff sim signoff/pll.toml vco --corner tt,ss_hot,ff_cold --samples 0` on the scaled ring).

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| f_top_mhz (band 0, 0.5 V) | 2485 | 1800 | 3533 | at least 800 |
| f_bottom_mhz (band 7, 1.3 V) | 36.8 | 27.5 | 71.1 | at most 400 |
| overlap_min_pct | 84.4 | 83.0 | 82.8 | at least 10 |
| band 0 at vhold (MHz) | 1682 | 1333 | 2189 | plan: at least 840 at ss_hot |
| band 7 at vhold (MHz) | 203 | 151 | 293 | plan: at most 380 at ff_cold |
| kf at vhold, over the bands (1/V) | 2.01 to 2.29 | 1.50 to 1.86 | 1.83 to 2.12 | plan: 1.8 to 2.7 |
| ring and replica power at vhold (mW) | 7.78 | 5.83 | 10.54 | plan: 4 at tt, up to three times that against noise |
| four d2s at vhold (mW) | 1.19 | 0.73 | 1.74 | plan: 2 at tt |

Every band at every vctrl oscillates at all three corners. The tuning curves at tt are in doc/img/vco_tuning.png, which `python3 -m model.plot_vco TUNING_CSV` draws from the bench's tuning.csv.

Adjacent bands at vhold are 1.86, 1.55, 1.36, 1.28, 1.21, 1.17 and 1.16 apart at tt (code 0 to 7), and within 0.1 of these at the other corners. Binary-weighted capacitors cannot give the plan's even steps of 1.15 to 1.25, and the first two steps are much larger. 800 MHz falls in band 1 near vctrl 0.87 V at tt. The converters' input capacitance did not grow with the ring, so the first two bands are 11 to 26 % faster at vhold than before the scaling, while the slow bands moved by 2 %.

## Start-up, power-down and the converter

ring_start ramps the supply with pd low, raises pd at 100 ns and drops it at 150 ns (eight times later for band 7 at 1.3 V), with no initial condition on the ring. It covers bands 0 and 7 at vhold, band 0 at 0.5 V and band 7 at 1.3 V. The ring starts from power-up and after pd at tt, ss_hot and ff_cold, and at the crossings ss at 1.89 V and -40 C and ff at 1.71 V and 125 C. The fourth converter edge comes at most 44 ns after the 20 ns supply ramp starts. After pd falls it comes within 167 ns at the three corners and within 478 ns at ss, 1.89 V and -40 C, both for band 7 at 1.3 V, where the ring runs below 30 MHz. With pd high the ring draws at most 1.4 uA and its differential swing stays below 30 uV.

The d2s bench drives one converter from a delay cell fed by kit buffers, with a kit inverter and 5 fF as its load.

| d2s bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| duty at 1.6 GHz, band 0, vctrl 0.8 V | 52.0 % | 47.1 % | 53.4 % |
| duty at 400 MHz, band 4, vctrl 0.8 V | 50.1 % | 48.9 % | 50.5 % |
| duty at 40 MHz, band 7, vctrl 1.3 V | 51.1 % | 49.3 % | 51.1 % |
| rising delay at 400 MHz | 284 ps | 440 ps | 192 ps |
| supply current at 400 MHz | 134 uA | 90 uA | 198 uA |

In the vco bench the converter on stage 1 follows every ring cycle in every run, up to 3.25 GHz at ff_cold.

## Open points

- Each band spans 7 to 10 times over vctrl 0.5 to 1.3 V, not the plan's 3 times. Above about 1.1 V the load is near threshold, the ring is heavily starved and the relative gain climbs past 4 per volt. At vhold the relative gain is within the plan.
- The replica loop crosses over at 15 to 60 MHz from vctrl 0.7 to 1.3 V but falls to 2 or 3 MHz at vctrl 0.5 V, where the tails are in triode. The figures are in the design note "Replica-bias loop had no phase margin".
- Band 0 at vhold has 31 % of margin over 840 MHz at ss_hot. An extracted ring that runs at 0.45 of its schematic would fall below that, and band 7 at ff_cold has only 11 % of margin under 380 MHz.
- The pair is at minimum length so that the low level reaches 0.5 V, and the loads are at the lvt minimum of 0.35 um. The noise runs put the pair's own flicker near 1 % of the ring's jitter power, so neither was lengthened.
- The vco bench uses 107 to 125 s of CPU a corner on this machine. The figures near the budget depend on the machine's load.
