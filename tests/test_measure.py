import numpy as np
import pytest

from bench import measure


def square(period, duty, cycles, delay=0.0, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def smooth(period, cycles, delay=0.0, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * (time - delay) / period)


# WAVEFORM FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 1.8 0\n")
    vectors = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert vectors["v(b)"][0] == 1.8
    assert vectors["time"][1] == 1e-9


def test_read_wrdata_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "g.txt"
    garbled.write_text(" time v(a)\n 0 0\n 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled)
    text = tmp_path / "t.txt"
    text.write_text(" time v(a)\n 0 0\n 1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(text)
    short = tmp_path / "s.txt"
    short.write_text(" time v(a)\n 0 0\n 1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["v(b)"])


# EDGES

def test_crossings_interpolate_both_edges():
    time, value = smooth(1e-9, 4, delay=0.1e-9)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert rises[0] == pytest.approx(0.1e-9, abs=1e-13)
    assert rises[1] == pytest.approx(1.1e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.6e-9, abs=1e-13)
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.9, "both")


def test_frequency_of_known_clock():
    time, value = smooth(1.25e-9, 20)
    assert measure.frequency(time, value, 0.9) == pytest.approx(800e6, rel=1e-5)
    time, value = smooth(2.5e-9, 20)
    assert measure.frequency(time, value, 0.9) == pytest.approx(400e6, rel=1e-5)


def test_frequency_needs_cycles():
    time, value = smooth(1e-9, 2)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.9)


def test_duty_cycle_tells_high_from_low():
    time, value = square(1.25e-9, 0.45, 12)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(0.45, abs=2e-3)
    assert measure.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(0.55, abs=2e-3)


def test_duty_cycle_fails_on_flat_signal():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, np.zeros_like(time), 0.9)


# PHASE

def test_edge_errors_sign():
    reference = np.arange(10) * 10e-9 + 1e-9
    assert np.allclose(measure.edge_errors(reference, reference + 40e-12), 40e-12)
    assert np.allclose(measure.edge_errors(reference, reference - 40e-12), -40e-12)


def test_edge_errors_need_nearby_edges():
    reference = np.arange(10) * 10e-9
    with pytest.raises(measure.MeasureError):
        measure.edge_errors(reference, np.array([200e-9]))
    with pytest.raises(measure.MeasureError):
        measure.edge_errors(reference[:1], reference)


def test_peak_error_picks_largest_magnitude_in_either_order():
    assert measure.peak_error([-5.0, 30.0, -60.0, 10.0], 3) == 60.0
    assert measure.peak_error([10.0, -60.0, 30.0, -5.0], 3) == 60.0
    assert measure.peak_error([90.0, 1.0, -2.0, 3.0], 3) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.peak_error([1.0], 3)


def test_drift_is_last_less_first_of_the_window():
    errors = [500.0, 80.0, -40.0, -30.0, -25.0]
    assert measure.drift(errors, 2) == 15.0
    assert measure.drift(errors[::-1], 2) == 540.0
    assert measure.drift([-40.0, -30.0, -25.0], 2) == -measure.drift([-25.0, -30.0, -40.0], 2)
    with pytest.raises(measure.MeasureError):
        measure.drift([1.0, 2.0], 2)


def test_figure_refuses_nan(capsys):
    measure.figure("power_mw", 12.5)
    assert capsys.readouterr().out == "power_mw = 12.5\n"
    with pytest.raises(measure.MeasureError):
        measure.figure("power_mw", float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.figure("power_mw", None)
