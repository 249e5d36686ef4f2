import math

import numpy as np
import pytest

from bench import measure, vco


def ring_vectors(frequency, cycles, supply=1.8, decay=0.0, follow=True, points=80, lag=0.25):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = 2 * np.pi * frequency * time
    amplitude = 0.3 * np.exp(-decay * frequency * time)
    swing = amplitude * np.cos(phase)
    converted = np.where(np.cos(phase - 2 * np.pi * lag) > 0, supply, 0.0)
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


def test_analyse_accepts_a_converter_edge_close_to_the_ring_edge():
    for lag in (-0.002, 0.0, 0.002, 0.998):
        assert vco.analyse(ring_vectors(1e9, 10, lag=lag), 1.8).oscillates


def test_converter_misses_counts_doubled_and_lost_edges():
    edges = np.arange(10.0)
    assert vco.converter_misses(edges, edges + 0.01) == 0
    assert vco.converter_misses(edges, np.sort(np.r_[edges + 0.3, 4.8])) == 1
    assert vco.converter_misses(edges, np.r_[edges[:4], edges[5:]] + 0.3) == 1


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
    assert vco.relative_gain(table, 0, 0.79) == pytest.approx(2.0, rel=1e-6)
    table = {0: {mv: 1e9 * math.exp(0.5 * mv / 1000) for mv in vco.TUNING_MV}}
    assert vco.relative_gain(table, 0, 0.65) == pytest.approx(0.5, rel=1e-6)


def test_relative_gain_uses_the_grid_points_around_the_preset():
    table = {0: {mv: 1e9 * math.exp(-2.0 * mv / 1000) for mv in vco.TUNING_MV}}
    table[0][900] = table[0][800] * math.exp(-3.0 * 0.1)  # steeper just above 0.8 V
    assert vco.relative_gain(table, 0, 0.85) == pytest.approx(3.0, rel=1e-6)
    assert vco.relative_gain(table, 0, 0.75) == pytest.approx(2.0, rel=1e-6)
    table[0][900] = None
    with pytest.raises(measure.MeasureError):
        vco.relative_gain(table, 0, 0.85)


def test_bracket_refuses_a_preset_off_the_grid():
    assert vco.bracket(0.654) == (600, 700)
    assert vco.bracket(0.8) == (800, 900)
    with pytest.raises(measure.MeasureError):
        vco.bracket(0.45)
    with pytest.raises(measure.MeasureError):
        vco.bracket(1.3)


def test_reach_is_bottom_over_preset():
    table = {0: {mv: 1e9 / (1 + mv / 1000) for mv in vco.TUNING_MV}}
    f_hold = 1e9 / 1.8
    assert vco.reach(table, 0, f_hold) == pytest.approx(1.8 / 1.5)
    assert vco.reach(table, 0, 2 * f_hold) == pytest.approx(0.9 / 1.5)
    with pytest.raises(measure.MeasureError):
        vco.reach(table, 0, None)
    table[0][vco.TUNING_MV[0]] = None
    with pytest.raises(measure.MeasureError):
        vco.reach(table, 0, f_hold)


def write_preset(folder, final, movement=0.0):
    time = np.linspace(0, 3e-6, 301)
    voltage = final + movement * (1 - time / time[-1]) + 1.0 * np.exp(-time / 0.2e-6)
    text = "time v(vpreset)\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, voltage))
    (folder / "vco_preset.txt").write_text(text + "\n")


def test_read_preset_takes_the_settled_end(tmp_path):
    write_preset(tmp_path, 0.792)
    assert vco.read_preset(tmp_path) == pytest.approx(0.792, abs=1e-5)


def test_read_preset_refuses_a_moving_or_missing_preset(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.read_preset(tmp_path)
    write_preset(tmp_path, 0.792, movement=0.05)
    with pytest.raises(measure.MeasureError):
        vco.read_preset(tmp_path)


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
        vectors = ring_vectors(2e9 / (1 + band) / 1.5, 10)
        rows = np.column_stack([vectors[name] for name in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
        vco.run_path(tmp_path, band, vco.HOLD).write_text(text + "\n")
    write_preset(tmp_path, 0.79)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vco.main() == 1
    captured = capsys.readouterr()
    assert "band 7 does not oscillate at vctrl 1.3 V" in captured.err
    assert "f_bottom_mhz" not in captured.out
    table = (tmp_path / "tuning.csv").read_text().splitlines()
    assert "7,1.3,,no" in table
    assert "0,0.5,2000.00,yes" in table


def write_bench(folder, reach_by_band):
    names = ["time", "v(o1p)", "v(o1n)", "v(d1)", "i(vring)", "i(vconvert)"]

    def write(path, frequency):
        vectors = ring_vectors(frequency, 10)
        rows = np.column_stack([vectors[name] for name in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
        path.write_text(text + "\n")

    for band in vco.BANDS:
        for index, mv in enumerate(vco.TUNING_MV):
            write(vco.run_path(folder, band, mv), 2e9 / (1 + band) / (1 + 0.2 * index))
        write(vco.run_path(folder, band, vco.HOLD), 2e9 / (1 + band) / reach_by_band[band])
    write_preset(folder, 0.79)


@pytest.mark.parametrize("weak", [2, 6])
def test_main_prints_each_band_reach_and_the_weakest(tmp_path, monkeypatch, capsys, weak):
    reaches = [1.4] * 8
    reaches[weak] = 1.1
    reaches[7 - weak] = 1.2
    write_bench(tmp_path, reaches)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vco.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["reach_min"]) == pytest.approx(1.1, rel=1e-3)
    assert float(figures["reach_min_band"]) == weak
    assert float(figures[f"reach_band{7 - weak}"]) == pytest.approx(1.2, rel=1e-3)
    assert float(figures["vhold_v"]) == pytest.approx(0.79, abs=1e-4)
    assert float(figures["f_vhold_band0_mhz"]) == pytest.approx(2000 / 1.4, rel=1e-3)
