"""Duty cycle and 90-degree tap error of the duty bench, read from its waveform file."""

import os
import sys
from pathlib import Path

import numpy as np

from bench import measure

WAVE_FILE = "duty_wave.txt"
CODE_BITS = ("v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)")
UNTRIMMED_CODE = 32
START_SKIP = 20e-9  # s, the ring and correctors settle from the preset state
CODE_SETTLE = 25e-9  # s, after a code change
MINIMUM_CYCLES = 16


def codes(vectors, supply):
    """Trim code at every time point, read from the buffered code bits."""
    code = np.zeros(len(vectors["time"]), dtype=int)
    for name in CODE_BITS:
        code = 2 * code + (vectors[name] > supply / 2)
    return code


def windows(time, code):
    """Time spans of the untrimmed code at the start and of the final code at the end."""
    changes = time[1:][code[1:] != code[:-1]]
    if code[0] != UNTRIMMED_CODE:
        raise measure.MeasureError(f"the run starts at code {code[0]}, not {UNTRIMMED_CODE}")
    if len(changes) == 0:
        raise measure.MeasureError("the trim code never moves")
    untrimmed = (START_SKIP, changes[0])
    final = (changes[-1] + CODE_SETTLE, time[-1])
    return untrimmed, final


def inside(time, value, span):
    keep = (time >= span[0]) & (time <= span[1])
    return time[keep], value[keep]


def duty(time, clock, supply, span):
    """Mean duty in percent over the whole cycles inside a span."""
    window_time, window_clock = inside(time, clock, span)
    return 100 * measure.duty_cycle(window_time, window_clock, supply / 2, minimum_cycles=MINIMUM_CYCLES)


def tap_error(time, main, tap, supply, span):
    """Worst tap rising edge less main rising edge less a quarter period, in seconds, with its sign."""
    window_time, window_main = inside(time, main, span)
    _, window_tap = inside(time, tap, span)
    period = 1 / measure.frequency(window_time, window_main, supply / 2, minimum_cycles=MINIMUM_CYCLES)
    main_rises = measure.crossings(window_time, window_main, supply / 2, "rise")
    tap_rises = measure.crossings(window_time, window_tap, supply / 2, "rise")

    # Only main edges whose quarter-period partner lies inside the span are paired
    expected = main_rises + period / 4
    expected = expected[expected <= window_time[-1] - period / 4]
    errors = measure.edge_errors(expected, tap_rises)
    return errors[np.argmax(np.abs(errors))], period


def analyse(vectors, supply):
    time = vectors["time"]
    code = codes(vectors, supply)
    untrimmed, final = windows(time, code)
    error, period = tap_error(time, vectors["v(clk_out)"], vectors["v(clk90_out)"], supply, final)
    return {
        "duty_pct": duty(time, vectors["v(clk_out)"], supply, final),
        "duty90_pct": duty(time, vectors["v(clk90_out)"], supply, final),
        "duty_untrimmed_pct": duty(time, vectors["v(clk_out)"], supply, untrimmed),
        "tap_error_ps": abs(error) * 1e12,
        "tap_error_signed_ps": error * 1e12,
        "f_ring_mhz": 1e-6 / period,
        "final_code": float(code[-1]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply_text:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    supply = float(supply_text)
    try:
        names = ["v(clk_out)", "v(clk90_out)", *CODE_BITS]
        vectors = measure.read_wrdata(Path(folder) / WAVE_FILE, names)
        figures = analyse(vectors, supply)
        for name, value in figures.items():
            measure.figure(name, value)
    except measure.MeasureError as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
