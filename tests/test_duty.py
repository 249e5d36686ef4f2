import numpy as np
import pytest

from bench import duty, measure

SUPPLY = 1.8
PERIOD = 1.25e-9
STEP = 5e-12


EDGE = 40e-12


def clock(time, high, delay=0.0):
    """Trapezoid clock with 40 ps edges, its duty and delay read at each cycle's start."""
    corners_time = [time[0]]
    corners_value = [0.0]
    for start in np.arange(0.0, time[-1], PERIOD):
        index = min(np.searchsorted(time, start), len(time) - 1)
        rise = start + np.broadcast_to(delay, time.shape)[index]
        fall = rise + np.broadcast_to(high, time.shape)[index] * PERIOD
        corners_time += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_value += [0.0, SUPPLY, SUPPLY, 0.0]
    return np.interp(time, corners_time, corners_value)


def bench(untrimmed_duty=0.45, final_duty=0.502, tap_delay=PERIOD / 4 + 7e-12, changes=(400e-9, 700e-9), final_code=37):
    time = np.arange(0, 1000e-9, STEP)
    trimmed = time >= changes[-1]
    high = np.where(trimmed, final_duty, untrimmed_duty)
    code = np.where(time < changes[0], 32, np.where(trimmed, final_code, 48))
    vectors = {
        "time": time,
        "v(clk_out)": clock(time, high),
        "v(clk90_out)": clock(time, high, tap_delay),
    }
    for position, name in enumerate(duty.CODE_BITS):
        vectors[name] = SUPPLY * ((code >> (5 - position)) & 1)
    return vectors


# WINDOWS AND CODES

def test_codes_read_msb_first():
    vectors = bench(final_code=37)
    code = duty.codes(vectors, SUPPLY)
    assert code[0] == 32
    assert code[-1] == 37


def test_run_must_start_untrimmed():
    vectors = bench()
    for name in duty.CODE_BITS:
        vectors[name] = SUPPLY - vectors[name]
    with pytest.raises(measure.MeasureError):
        duty.analyse(vectors, SUPPLY)


def test_code_that_never_moves_fails():
    vectors = bench()
    for name in duty.CODE_BITS:
        vectors[name] = np.full_like(vectors["time"], SUPPLY if name == "v(code5)" else 0.0)
    with pytest.raises(measure.MeasureError):
        duty.analyse(vectors, SUPPLY)


# FIGURES

def test_known_duty_tap_and_code():
    figures = duty.analyse(bench(), SUPPLY)
    assert figures["duty_pct"] == pytest.approx(50.2, abs=0.05)
    assert figures["duty_untrimmed_pct"] == pytest.approx(45.0, abs=0.05)
    assert figures["tap_error_ps"] == pytest.approx(7.0, abs=0.5)
    assert figures["tap_error_signed_ps"] == pytest.approx(7.0, abs=0.5)
    assert figures["f_ring_mhz"] == pytest.approx(800.0, rel=1e-3)
    assert figures["final_code"] == 37


def test_early_tap_gives_negative_sign_and_same_magnitude():
    figures = duty.analyse(bench(tap_delay=PERIOD / 4 - 7e-12), SUPPLY)
    assert figures["tap_error_signed_ps"] == pytest.approx(-7.0, abs=0.5)
    assert figures["tap_error_ps"] == pytest.approx(7.0, abs=0.5)


def test_duties_are_not_swapped():
    figures = duty.analyse(bench(untrimmed_duty=0.56, final_duty=0.49), SUPPLY)
    assert figures["duty_untrimmed_pct"] == pytest.approx(56.0, abs=0.05)
    assert figures["duty_pct"] == pytest.approx(49.0, abs=0.05)


def test_worst_tap_edge_is_kept_in_either_order():
    time = np.arange(0, 200e-9, STEP)
    main = clock(time, 0.5)
    for first, second in ((3e-12, 9e-12), (9e-12, 3e-12)):
        delay = np.where(time < 100e-9, PERIOD / 4 + first, PERIOD / 4 + second)
        tap = clock(time, 0.5, delay)
        error, _ = duty.tap_error(time, main, tap, SUPPLY, (0.0, time[-1]))
        assert error == pytest.approx(9e-12, abs=0.5e-12)


# MISSING AND GARBLED INPUT

def test_early_first_change_leaves_untrimmed_window():
    figures = duty.analyse(bench(changes=(60e-9, 700e-9)), SUPPLY)
    assert figures["duty_untrimmed_pct"] == pytest.approx(45.0, abs=0.05)


def test_short_untrimmed_window_fails():
    with pytest.raises(measure.MeasureError):
        duty.analyse(bench(changes=(35e-9, 700e-9)), SUPPLY)


def test_short_final_window_fails():
    with pytest.raises(measure.MeasureError):
        duty.analyse(bench(changes=(400e-9, 990e-9)), SUPPLY)


def test_dead_tap_fails():
    vectors = bench()
    vectors["v(clk90_out)"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError):
        duty.analyse(vectors, SUPPLY)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert duty.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / duty.WAVE_FILE).write_text(" time v(clk_out)\n 0 0\n 1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert duty.main() == 1
