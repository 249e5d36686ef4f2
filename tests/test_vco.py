import math

import numpy as np
import pytest

from bench import measure, vco


def ring_vectors(frequency, cycles, supply=1.8, decay=0.0, follow=True, points=80):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = 2 * np.pi * frequency * time
    amplitude = 0.3 * np.exp(-decay * frequency * time)
    swing = amplitude * np.cos(phase)
    converted = np.where(np.cos(phase - np.pi / 2) > 0, supply, 0.0)  # a quarter cycle late
    if not follow:
        converted = np.where(time < time[-1] / 2, converted, 0.0)
    return {
        "time": time,
        "v(o1p)": 1.5 + swing / 2,
        "v(o1n)": 1.5 - swing / 2,
        "v(d1)": converted,
        "i(vring)": np.full_like(time, -1e-3),
        "i(vconvert)": np.full_like(time, -2e-4),
    }


def tuning_from(spans):
    """Tuning table with each band's frequencies falling linearly from its top to its bottom."""
    table = {}
    for band, (low, high) in enumerate(spans):
        steps = len(vco.TUNING_MV) - 1
        table[band] = {mv: high - (high - low) * index / steps for index, mv in enumerate(vco.TUNING_MV)}
    return table


# ONE RUN

def test_analyse_finds_known_frequency_and_currents():
    run = vco.analyse(ring_vectors(1.25e9, 10), 1.8)
    assert run.frequency_hz == pytest.approx(1.25e9, rel=1e-3)
    assert run.ring_current == pytest.approx(1e-3)
    assert run.converter_current == pytest.approx(2e-4)


def test_analyse_reports_a_ring_that_dies_out():
    run = vco.analyse(ring_vectors(1e9, 10, decay=0.4), 1.8)
    assert not run.oscillates
    assert vco.analyse(ring_vectors(1e9, 10), 1.8).oscillates


def test_analyse_reports_too_few_cycles():
    assert not vco.analyse(ring_vectors(1e9, 5), 1.8).oscillates


def test_analyse_refuses_a_converter_that_stops():
    with pytest.raises(measure.MeasureError):
        vco.analyse(ring_vectors(1e9, 10, follow=False), 1.8)


def test_read_run_refuses_a_file_without_the_converter(tmp_path):
    path = vco.run_path(tmp_path, 2, 800)
    path.write_text(" time v(o1p) v(o1n)\n 0 1.5 1.5\n 1e-9 1.6 1.4\n")
    with pytest.raises(measure.MeasureError):
        vco.read_run(tmp_path, 2, 800, 1.8)


def test_time_average_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    value = np.array([1.0, 1.0, 3.0, 1.0, 1.0])
    assert vco.time_average(time, value) == pytest.approx((4.0 + 0.2) / 4.0)
    with pytest.raises(measure.MeasureError):
        vco.time_average(np.array([1.0]), np.array([1.0]))


def test_settled_swing():
    assert vco.settled_swing([0.5, 0.5, 0.5]) == 0.5
    assert vco.settled_swing([0.8, 0.4, 0.2]) == pytest.approx(0.0, abs=1e-12)
    assert vco.settled_swing([0.8, 0.6, 0.5]) == pytest.approx(0.4)
    assert vco.settled_swing([0.3, 0.4, 0.45]) == 0.45
    assert vco.settled_swing([0.5, 0.45, 0.38]) == 0.0
    with pytest.raises(measure.MeasureError):
        vco.settled_swing([0.5, 0.5])


# TUNING ARITHMETIC

def test_overlap_known_share_and_roles():
    assert vco.overlap_pct((100, 300), (200, 600)) == pytest.approx(50.0)
    assert vco.overlap_pct((200, 600), (100, 300)) == pytest.approx(25.0)
    assert vco.overlap_pct((100, 300), (50, 900)) == pytest.approx(100.0)


def test_overlap_gap_is_zero_and_bad_spans_fail():
    assert vco.overlap_pct((100, 200), (300, 600)) == 0.0
    with pytest.raises(measure.MeasureError):
        vco.overlap_pct((300, 100), (200, 600))
    with pytest.raises(measure.MeasureError):
        vco.overlap_pct((100, 300), (200, 200))


def test_worst_overlap_in_both_orders():
    good = [(800, 2400), (600, 1800), (400, 1300), (300, 1000), (220, 700), (160, 520), (120, 400), (90, 300)]
    low_pair = list(good)
    low_pair[1] = (1000, 1800)  # band 1 covers little of band 2
    share, band = vco.worst_overlap(tuning_from(low_pair))
    assert band == 1
    assert share == pytest.approx(100 * (1300 - 1000) / (1300 - 400))
    high_pair = list(good)
    high_pair[6] = (250, 400)  # band 6 covers little of band 7
    share, band = vco.worst_overlap(tuning_from(high_pair))
    assert band == 6
    assert share == pytest.approx(100 * (300 - 250) / (300 - 90))


def test_span_refuses_a_band_that_rises_with_vctrl():
    table = tuning_from([(800, 2400)] * 8)
    table[3] = {mv: 1e6 * mv for mv in vco.TUNING_MV}
    with pytest.raises(measure.MeasureError):
        vco.span(table, 3)
    table[3][vco.TUNING_MV[0]] = None
    with pytest.raises(measure.MeasureError):
        vco.span(table, 3)


def test_relative_gain_of_an_exponential_tuning_curve():
    table = {0: {mv: 1e9 * math.exp(-2.0 * mv / 1000) for mv in vco.TUNING_MV}}
    assert vco.relative_gain(table, 0) == pytest.approx(2.0, rel=0.01)
    table = {0: {mv: 1e9 * math.exp(0.5 * mv / 1000) for mv in vco.TUNING_MV}}
    assert vco.relative_gain(table, 0) == pytest.approx(0.5, rel=0.01)


def test_relative_gain_needs_the_points_around_vhold():
    table = {0: {mv: 1e9 for mv in vco.TUNING_MV}}
    table[0][vco.VHOLD_MV + vco.GAIN_STEP_MV] = None
    with pytest.raises(measure.MeasureError):
        vco.relative_gain(table, 0)


# WHOLE BENCH

def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vco.main() != 0


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vco.main() == 1
    assert "no such waveform file" in capsys.readouterr().err
    assert not (tmp_path / "tuning.csv").exists()


def test_main_reports_a_silent_point_plainly(tmp_path, monkeypatch, capsys):
    names = ["time", "v(o1p)", "v(o1n)", "v(d1)", "i(vring)", "i(vconvert)"]
    for band in vco.BANDS:
        for index, mv in enumerate(vco.TUNING_MV):
            frequency = 2e9 / (1 + band) / (1 + 0.2 * index)
            vectors = ring_vectors(frequency, 10, decay=0.4 if (band, mv) == (7, 1300) else 0.0)
            rows = np.column_stack([vectors[name] for name in names])
            text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
            vco.run_path(tmp_path, band, mv).write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vco.main() == 1
    captured = capsys.readouterr()
    assert "band 7 does not oscillate at vctrl 1.3 V" in captured.err
    assert "f_bottom_mhz" not in captured.out
    table = (tmp_path / "tuning.csv").read_text().splitlines()
    assert "7,1.3,,no" in table
    assert "0,0.5,2000.00,yes" in table
