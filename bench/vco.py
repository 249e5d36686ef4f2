import csv
import os
import sys
from pathlib import Path

import numpy as np

from bench import measure

BANDS = tuple(range(8))
TUNING_MV = tuple(range(500, 1301, 100))
HOLD = "hold"                # the run at the measured preset
REACH_MIN = 64 / 56          # a slower band kept from a count of 56 must still reach 64
SETTLING_EDGES = 3  # rising edges left out while the amplitude settles
MINIMUM_CYCLES = 3
MINIMUM_SWING = 0.1  # V, differential peak to peak
PRESET_SETTLED = 0.002  # V, largest movement over the last fifth of the preset run
SWING_TOLERANCE = 0.02  # a smaller fall over two cycles counts as steady
POWER_TARGET_MHZ = 800


class Run:
    def __init__(self, frequency_hz, ring_current, converter_current):
        self.frequency_hz = frequency_hz
        self.ring_current = ring_current
        self.converter_current = converter_current

    @property
    def oscillates(self):
        return self.frequency_hz is not None


def run_path(folder, band, millivolts):
    if millivolts == HOLD:
        return Path(folder) / f"vco_band{band}_hold.txt"
    return Path(folder) / f"vco_band{band}_{millivolts}mv.txt"


def read_preset(folder):
    """Hold preset at the end of the filter's run, refused unless it has settled."""
    wave = measure.read_wrdata(Path(folder) / "vco_preset.txt", ["v(vpreset)"])
    time, voltage = wave["time"], wave["v(vpreset)"]
    late = voltage[time >= 0.8 * time[-1]]
    if len(late) < 2:
        raise measure.MeasureError("too few points at the end of the preset run")
    if np.ptp(late) > PRESET_SETTLED:
        raise measure.MeasureError(f"preset still moves by {1e3 * np.ptp(late):.1f} mV at the end of its run")
    return float(voltage[-1])


# ONE RUN

def analyse(vectors, supply):
    """Frequency and mean supply currents of one run, frequency None if the ring did not keep oscillating."""
    time = vectors["time"]
    swing = vectors["v(o1p)"] - vectors["v(o1n)"]
    edges = measure.crossings(time, swing, 0.0, "rise")
    if len(edges) < SETTLING_EDGES + MINIMUM_CYCLES + 1:
        return Run(None, None, None)
    edges = edges[SETTLING_EDGES:]

    # A kicked ring with too little gain rings down through a few edges
    cycles = [swing[(time >= start) & (time < stop)] for start, stop in zip(edges[:-1], edges[1:])]
    if settled_swing([np.max(cycle) - np.min(cycle) for cycle in cycles]) < MINIMUM_SWING:
        return Run(None, None, None)

    # The converter must follow every cycle
    converted = measure.crossings(time, vectors["v(d1)"], supply / 2, "rise")
    missed = converter_misses(edges, converted)
    if missed:
        raise measure.MeasureError(f"converter missed or doubled the edge of {missed} of {len(edges) - 1} ring cycles")

    window = (time >= edges[0]) & (time <= edges[-1])
    ring_current = -time_average(time[window], vectors["i(vring)"][window])
    converter_current = -time_average(time[window], vectors["i(vconvert)"][window])
    return Run((len(edges) - 1) / (edges[-1] - edges[0]), ring_current, converter_current)


def converter_misses(edges, converted):
    """Ring cycles whose window holds other than one converter edge.

    Each window is one ring period long and centred on the converter's median lag behind the
    ring's edge, so a lag near zero or near a whole period cannot move an edge across a boundary."""
    period = float(np.median(np.diff(edges)))
    following = np.searchsorted(converted, edges[:-1])
    if following[-1] >= len(converted):
        return len(edges) - 1
    lags = (converted[following] - edges[:-1] + period / 2) % period - period / 2
    lag = float(np.median(lags))
    starts = edges[:-1] + lag - period / 2
    counts = np.searchsorted(converted, starts + period) - np.searchsorted(converted, starts)
    return int(np.count_nonzero(counts != 1))


def time_average(time, value):
    """Mean of a waveform sampled at uneven time steps."""
    if len(time) < 2 or not time[-1] > time[0]:
        raise measure.MeasureError("no time span to average over")
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def settled_swing(swings):
    """Swing that a run of cycle swings tends to, taking a steady fall as geometric."""
    if len(swings) < 3:
        raise measure.MeasureError("too few cycles to judge the swing")
    last = swings[-1]
    first_step = swings[-3] - swings[-2]
    second_step = swings[-2] - swings[-1]
    if swings[-3] - last <= SWING_TOLERANCE * last:
        return last
    if first_step <= 0 or second_step <= 0:
        return last
    ratio = second_step / first_step
    if ratio >= 1:
        return 0.0
    return last - second_step * ratio / (1 - ratio)


def read_run(folder, band, millivolts, supply):
    names = ["v(o1p)", "v(o1n)", "v(d1)", "i(vring)", "i(vconvert)"]
    vectors = measure.read_wrdata(run_path(folder, band, millivolts), names)
    return analyse(vectors, supply)


# TUNING ARITHMETIC

def span(tuning, band):
    """Frequencies of a band at the ends of the control range, slowest first."""
    low = tuning[band][TUNING_MV[-1]]
    high = tuning[band][TUNING_MV[0]]
    if low is None or high is None:
        raise measure.MeasureError(f"band {band} has no frequency at an end of the control range")
    if not high > low:
        raise measure.MeasureError(f"band {band} does not fall in frequency as vctrl rises")
    return low, high


def overlap_pct(slower, faster):
    """Share of the slower band's span that the faster band also covers, in percent."""
    slow_low, slow_high = slower
    fast_low, fast_high = faster
    if not (slow_high > slow_low and fast_high > fast_low):
        raise measure.MeasureError("a band span is empty or reversed")
    covered = min(slow_high, fast_high) - max(slow_low, fast_low)
    return 100.0 * max(covered, 0.0) / (slow_high - slow_low)


def worst_overlap(tuning):
    """Smallest overlap over adjacent bands and the faster band of that pair."""
    shares = [(overlap_pct(span(tuning, band + 1), span(tuning, band)), band) for band in BANDS[:-1]]
    return min(shares)


def bracket(preset):
    """Grid points in millivolts on either side of the preset."""
    millivolts = 1000 * preset
    if not TUNING_MV[0] <= millivolts < TUNING_MV[-1]:
        raise measure.MeasureError(f"preset {preset:.3f} V is outside the tuning grid")
    below = max(mv for mv in TUNING_MV if mv <= millivolts)
    return below, TUNING_MV[TUNING_MV.index(below) + 1]


def relative_gain(tuning, band, preset):
    """|d ln f / dvctrl| at the preset, per volt, across the grid points on either side of it."""
    below, above = bracket(preset)
    f_below = tuning[band][below]
    f_above = tuning[band][above]
    if f_below is None or f_above is None:
        raise measure.MeasureError(f"band {band} has no frequency next to the preset")
    return abs(np.log(f_above / f_below)) / ((above - below) / 1000)


def reach(tuning, band, f_hold):
    """How many times faster a band runs at the bottom of the control range than at the preset."""
    f_bottom = tuning[band][TUNING_MV[0]]
    if f_bottom is None or f_hold is None or not f_hold > 0:
        raise measure.MeasureError(f"band {band} has no frequency at 0.5 V or at the preset")
    return f_bottom / f_hold


def needed_points(preset):
    points = set()
    for band in BANDS:
        for millivolts in (TUNING_MV[0], TUNING_MV[-1], *bracket(preset), HOLD):
            points.add((band, millivolts))
    return points


# TABLE

def write_table(path, tuning):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_mhz", "oscillates"])
        for band in BANDS:
            for millivolts in TUNING_MV:
                frequency = tuning[band][millivolts]
                text = "" if frequency is None else f"{frequency / 1e6:.2f}"
                writer.writerow([band, f"{millivolts / 1000:.1f}", text, "no" if frequency is None else "yes"])


# MAIN

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply_text:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    supply = float(supply_text)

    # Every run must be there and readable
    runs = {}
    errors = []
    try:
        preset = read_preset(folder)
    except measure.MeasureError as error:
        errors.append(str(error))
    for band in BANDS:
        for millivolts in (*TUNING_MV, HOLD):
            try:
                runs[band, millivolts] = read_run(folder, band, millivolts, supply)
            except measure.MeasureError as error:
                errors.append(f"band {band} at {millivolts} mV: {error}")
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        return 1

    tuning = {band: {mv: runs[band, mv].frequency_hz for mv in TUNING_MV} for band in BANDS}
    write_table(Path(folder) / "tuning.csv", tuning)

    silent = sorted((point for point, run in runs.items() if not run.oscillates), key=str)
    for band, millivolts in silent:
        where = "the preset" if millivolts == HOLD else f"vctrl {millivolts / 1000:.1f} V"
        print(f"band {band} does not oscillate at {where}", file=sys.stderr)
    try:
        needed = needed_points(preset)
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    missing = [point for point in silent if point in needed]
    if missing:
        print(f"{len(missing)} of the points that the figures need did not oscillate", file=sys.stderr)
        return 1

    try:
        overlap, faster_band = worst_overlap(tuning)
        measure.figure("f_bottom_mhz", tuning[BANDS[-1]][TUNING_MV[-1]] / 1e6)
        measure.figure("f_top_mhz", tuning[BANDS[0]][TUNING_MV[0]] / 1e6)
        measure.figure("overlap_min_pct", overlap)
        measure.figure("overlap_min_band", faster_band)
        at_hold = {band: runs[band, HOLD].frequency_hz for band in BANDS}
        measure.figure("vhold_v", preset)
        for band in BANDS:
            measure.figure(f"f_vhold_band{band}_mhz", at_hold[band] / 1e6)
        for band in BANDS:
            measure.figure(f"kf_band{band}_per_v", relative_gain(tuning, band, preset))
        reaches = {band: reach(tuning, band, at_hold[band]) for band in BANDS}
        for band in BANDS:
            measure.figure(f"reach_band{band}", reaches[band])
        weakest = min(BANDS, key=lambda band: reaches[band])
        measure.figure("reach_min", reaches[weakest])
        measure.figure("reach_min_band", weakest)

        # Power at the preset in the band nearest 800 MHz
        nearest = min(BANDS, key=lambda band: abs(at_hold[band] / 1e6 - POWER_TARGET_MHZ))
        run = runs[nearest, HOLD]
        measure.figure("power_band", nearest)
        measure.figure("ring_power_vhold_mw", 1e3 * supply * run.ring_current)
        measure.figure("d2s_power_vhold_mw", 1e3 * supply * run.converter_current)
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
