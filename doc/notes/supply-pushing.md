# Supply pushing at the limit

## What failed

The first supply pushing run with the filter on vdd gave 2.01 % at tt for a 100 mV step (1.85 to 1.75 V and back, band 1, vctrl 0.874 V), against the project's limit of 2 %. ss_hot gave 1.91 % and ff_cold 1.80 % (`signoff sim signoff/pll.toml supply`, schematic).

## Cause

We split the change at ff_cold by replacing parts of the deck in scratch runs.

- With vctrl held at a fixed drop below vdd by an ideal source, the ring and its replica bias alone move by 1.40 %. The replica keeps vbn within 2 mV and the swing within 1 mV, so this part comes from capacitance that is referenced to vss (the pair's drain junctions and the converters' inputs).
- The filter adds 0.36 %. vctrl ends 2 mV behind vdd, because the varactor wells' junction to the substrate (18 pF with a separate well for each varactor) holds the zero node against vss.
- The idle pump adds nothing measurable.

## Fix

The twelve varactors share one well of about 1000 x 120 um, whose junction is about 8.3 pF at 0.8 V reverse bias. The bench then reads 1.78 % at tt, 1.66 % at ss_hot and 1.60 % at ff_cold. The ring's own 1.4 % is left as it is, so the row keeps little margin; a smaller share of vss-referenced capacitance at the ring's outputs is the next lever.

C1 has since become MIM alone, with no well (note "Filter leakage and loop gain"). With the filter as built (R 1.27 kOhm, C1 374 pF) the supply bench reads 1.42 to 1.58 % over tt, ss_hot and ff_cold, 1.58 % at tt (`signoff sim signoff/pll.toml supply --corner tt,ss_hot,ff_cold --samples 0`, schematic).

## Slow devices at -40 C

At the crossing of slow devices, -40 C and 1.71 V (`signoff sim signoff/pll.toml supply --corner ss_hot --at temp=-40`, schematic) the bench reads 3.82 % (1.71 to 1.81 V and back, band 0, vctrl 0.745 V). Its first search run there was sized for a ring at 800 MHz and counted too few edges, so every search run is now sized for a ring 1.5 times slower.

- With vctrl held at a fixed drop below vdd by an ideal source, the ring alone moves by 3.55 %, and by 3.73 % with its converters replaced by 5 fF each. Stepping the band switches' gate supply with vdd changes nothing.
- vbn stays within 1 mV and the replica's low level within 1.5 mV of vctrl, so the tail current and the swing hold. We take the rest to be the pair's switching speed, whose threshold rises with its source (the tail node follows vdd) and matters most with slow devices at -40 C.
- The filter adds 0.27 %.

This is left open. The pair and tail of the delay cell set it, not the filter.

## The scaled ring

The ring scaled three times in width, current and band capacitance (design note "Ring jitter from
the flicker of the tail sources") pushes less: its pair switches faster for the same swing, and its
own capacitance outweighs the converters' vss-referenced inputs. The supply bench reads 0.73 % at tt
(`signoff sim signoff/pll.toml supply --corner tt --samples 0`, schematic ring, extracted pump), and
at the crossings (`make crossings`, then the supply bench at the four crossings, same netlists):

| ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|
| 1.80 % | 0.69 % | 0.79 % | 0.94 % |

Every crossing is now within the project's 2 %, and the supply bench gives a result at fast devices,
-40 C and high-resistance passives, where it used to stop in its operating point. The aim of 0.5 %
at tt, where supply ripple near the loop bandwidth reaches the output phase almost unsuppressed, is
not reached: the pair's switching threshold still follows the tail node, which follows vdd. The row
supply_pushing_cold holds the slow and cold case in CI.
