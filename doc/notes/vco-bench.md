# vco bench run time

## What failed

The first vco bench ran every point for 11 guessed periods at 50 steps a period. It took 3.6 min of CPU at tt (41,600 time points), against a budget of 2 min. Two later changes then made it worse before it got better:

- A run with too few cycles was judged by `meas ... rise=8`. Under signoff a `meas` that finds nothing voids the whole run, so one short run failed the bench.
- Edges were then counted with vector operations first, as `mean(rising gt 0.5)*(points-1)`. That product came out as 6.99999 for seven edges, so every point failed its count and ran three times (209 runs, 6.7 min).

Each run's operating point also needs gmin stepping (300 to 400 Newton iterations), and in the fast bands at low vctrl the period creeps up by 7 % over the first eight cycles while the ring's amplitude settles.

## Fix

- Edges are counted before any `meas` and the count is compared with 6.5, not 7. A `meas` runs only when the count shows that it will find its edge.
- The period guess for each vctrl step comes from the growth the previous band showed on the same step, corrected by the current band's last step. Only the first run of a corner is retried.
- Each run lasts 7.5 guessed periods at 34 steps a period. Against 100 steps a period, 34 steps read 0.33 % low (band 0, vctrl 0.8 V). model/vco.py skips three rising edges and averages the rest, which leaves at most about 1 % of settling error in band 0 at vctrl 0.5 V and much less elsewhere.
- The deck skips the direct Newton attempt (`.option noopiter`) and gives vbn and the amplifier output a `.nodeset`.

## Slow start at ss_hot

After the band capacitors' bottom plates got their pull-ups, band 0 at vctrl 1.3 V at ss_hot
failed all three tries. The ring's amplitude grows for several cycles after the kick, so its early
periods are short (3.3 ns, settling to 4.0 ns), and each retry took its length from those early
periods, which again gave six edges instead of seven. A retry now lasts at least 1.4 times the try
before. The bench then passes at all three corners (range_bottom 25.1 MHz, range_top 1453 MHz,
band_overlap 84.8 % at ss_hot, `signoff sim signoff/pll.toml vco --corner ss_hot`, schematic).

## Preset run

The bench now holds a loop filter on the ring's supply for 3 us, with the ring powered down, and runs every band once more at the vctrl that the filter settles to, so the reach and the frequencies at hold are read at the measured preset. Two things went wrong on the way:

- A variable whose name holds an underscore, used as a list index (`$periods[$above_index]`), is read by ngspice as `$above` and fails, and the preset run of every band then ran from no period guess. The index now has a plain name.
- The held filter stays in the circuit through every ring run. With its twelve varactors as twelve instances the bench took 129 s of CPU at tt instead of 66 s, because each varactor is a set of behavioural sources evaluated at every step. The filter now gives the kit's varactor its own multiplier (vm=12), which evaluates the model once.

## Converter count and faster rings

Two faults of the bench showed up with the scaled ring.

- The converter check counted converter edges between the first and last counted ring edges. A
  converter whose edge lands within a time step of the ring's own crossing could fall on either
  side of a boundary, so a run could read one edge more or less than the ring's cycles with the
  converter working. The bench now finds the converter's median lag behind the ring's edges and
  counts the converter edges in windows of one ring period centred on that lag. A missed or doubled
  edge still fails the run.
- A retry lasted at least 1.4 times the try before, which suits a ring that starts slowly but not
  one that runs faster than its guess. Band 0 at ff_cold ran so much faster than the first guess
  that three retries, each longer, left it with fewer than 24 steps a cycle, and the later vctrl
  steps then ran from a period four times too long until the bench reached its 7-minute limit. A
  run that gave all its edges now retries from the period it showed. The bench at ff_cold then
  finished in about 2.3 minutes (`signoff sim signoff/pll.toml vco --corner ff_cold --samples 0`,
  schematic).
