"""Division count, quadrature lag and supply current from the divider testbench."""

import os
import sys
from pathlib import Path

import numpy as np

from bench import measure

FREQUENCIES_MHZ = (1600, 800, 400, 300, 100, 40)
RATIO = 8
START_CYCLES = 2  # fb_clk cycles left for power-up
CHECK_CYCLES = 5  # fb_clk cycles checked
LAG_IDEAL_PCT = 25.0
LAG_TOLERANCE_PCT = 10.0
POWER_FREQUENCY_MHZ = 800


class Result:
    def __init__(self, divides, lags_pct, supply_ua):
        self.divides = divides
        self.lags_pct = lags_pct
        self.supply_ua = supply_ua

    @property
    def worst_lag_pct(self):
        if not self.lags_pct:
            return None
        return max(self.lags_pct, key=lambda lag: abs(lag - LAG_IDEAL_PCT))

    @property
    def passes(self):
        lag = self.worst_lag_pct
        return self.divides and lag is not None and abs(lag - LAG_IDEAL_PCT) <= LAG_TOLERANCE_PCT


# ONE INPUT FREQUENCY

def check(vectors, frequency_mhz):
    """Check one run of the divider, given its clk, fb_clk, fb_quad and supply current."""
    time = vectors["time"]
    clock = vectors["v(clk)"]
    level = 0.5 * (np.max(clock) + np.min(clock))
    if np.max(clock) - np.min(clock) < 1.0:
        raise measure.MeasureError("clk does not swing")

    # Input edges and the window
    inputs = measure.crossings(time, clock, level, "rise")
    first = START_CYCLES * RATIO
    last = (START_CYCLES + CHECK_CYCLES) * RATIO
    if len(inputs) <= last:
        raise measure.MeasureError(f"{len(inputs)} rising clk edges, need {last + 1}")
    period = (inputs[last] - inputs[first]) / (last - first)
    if abs(period * frequency_mhz * 1e6 - 1) > 0.01:
        raise measure.MeasureError(f"clk runs at {1e-6 / period:.1f} MHz, not {frequency_mhz} MHz")
    start, stop = inputs[first], inputs[last]

    # Division count
    feedback = measure.crossings(time, vectors["v(fb_clk)"], level, "rise")
    checked = feedback[(feedback >= start) & (feedback < stop)]
    counts = np.diff(np.searchsorted(inputs, checked, side="right"))
    divides = len(checked) == CHECK_CYCLES and bool(np.all(counts == RATIO))

    # Quadrature lag, one fb_quad edge per fb_clk cycle
    quadrature = measure.crossings(time, vectors["v(fb_quad)"], level, "rise")
    lags = []
    for edge, following in zip(checked[:-1], checked[1:]):
        inside = quadrature[(quadrature > edge) & (quadrature <= following)]
        if len(inside) != 1:
            lags = []
            break
        lags.append(100.0 * (inside[0] - edge) / (RATIO * period))

    # Supply current over the window
    inside = (time >= start) & (time <= stop)
    current = vectors["i(vdivider)"]
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    supply_ua = -1e6 * charge / (stop - start)

    return Result(divides, lags, supply_ua)


# WHOLE BENCH

def run(directory):
    directory = Path(directory)
    errors = 0
    supply_ua = None
    for frequency_mhz in FREQUENCIES_MHZ:
        vectors = measure.read_wrdata(
            directory / f"divider_{frequency_mhz}.txt",
            ["v(clk)", "v(fb_clk)", "v(fb_quad)", "i(vdivider)"],
        )
        result = check(vectors, frequency_mhz)
        if not result.passes:
            errors += 1
            print(f"divider fails at {frequency_mhz} MHz: divides {result.divides}, "
                  f"lags {np.round(result.lags_pct, 1).tolist()}", file=sys.stderr)
        if result.worst_lag_pct is not None:
            measure.figure(f"fb_quad_lag_pct{frequency_mhz}", result.worst_lag_pct)
        if frequency_mhz == POWER_FREQUENCY_MHZ:
            supply_ua = result.supply_ua
    measure.figure(f"idd_{POWER_FREQUENCY_MHZ}_ua", supply_ua)
    measure.figure("divider_errors", errors)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("SIGNOFF_DIR is not set")
    run(directory)


if __name__ == "__main__":
    main()
