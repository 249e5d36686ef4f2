"""Charge that each steering node of the pump takes per pulse, from the pump bench's settled cycles."""

import os
import sys
from pathlib import Path

import numpy as np

from bench import measure

CONTROL_MV = (500, 700, 900, 1100, 1300)
CYCLE_START = 19e-9     # the settled cycle that the bench measures at its null
CYCLE_STOP = 29e-9


def run_path(folder, millivolts):
    return Path(folder) / f"pump_{millivolts}mv.txt"


# ONE CYCLE

def steering_charge(time, current, start=CYCLE_START, stop=CYCLE_STOP):
    """Charge that a node takes from its current in one cycle: the largest rise of the running integral.

    The node comes back to the same level every cycle, so the mean current over the cycle, which
    holds the junction and gate currents that the channel currents leave out, is removed first.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"fewer than three time points between {start:g} and {stop:g} s")
    t = time[inside]
    if t[0] - start > 0.01 * (stop - start) or stop - t[-1] > 0.01 * (stop - start):
        raise measure.MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    steps = 0.5 * (current[inside][1:] + current[inside][:-1]) * np.diff(t)
    charge = np.concatenate(([0.0], np.cumsum(steps)))
    charge -= charge[-1] * (t - t[0]) / (t[-1] - t[0])
    return float(np.max(charge - np.minimum.accumulate(charge)))


def read_run(folder, millivolts):
    """Charges taken by nu and nd per pulse, in coulombs, at one control voltage."""
    vectors = measure.read_wrdata(run_path(folder, millivolts), ["inu", "ind"])
    return (steering_charge(vectors["time"], vectors["inu"]),
            steering_charge(vectors["time"], vectors["ind"]))


# FIGURES

def worst_difference(charges):
    """Largest difference between the up and down steering charges over the control voltages."""
    if not charges:
        raise measure.MeasureError("no steering charges")
    return max(abs(up - down) for up, down in charges.values())


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR must be set", file=sys.stderr)
        return 2

    charges = {}
    errors = []
    for millivolts in CONTROL_MV:
        try:
            charges[millivolts] = read_run(folder, millivolts)
        except measure.MeasureError as error:
            errors.append(f"vctrl {millivolts} mV: {error}")
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        return 1

    for millivolts, (up, down) in charges.items():
        measure.figure(f"charge_nu_fc_v{millivolts // 10:03d}", up * 1e15)
        measure.figure(f"charge_nd_fc_v{millivolts // 10:03d}", down * 1e15)
    measure.figure("steering_charge_diff_fc", worst_difference(charges) * 1e15)
    return 0


if __name__ == "__main__":
    sys.exit(main())
