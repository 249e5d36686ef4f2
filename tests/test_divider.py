import numpy as np
import pytest

from bench import divider, measure

EDGE = 40e-12


def clock(time, period, delay):
    phase = np.mod(time - delay, period)
    half = period / 2
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip(1 - (phase - half) / EDGE, 0, 1)
    return 1.8 * np.where(phase < half, rising, falling)


def bench(frequency_mhz, ratio=8, feedback_delay=0.3e-9, quadrature_delay=None,
          current=-50e-6, cycles=60):
    period = 1e-6 / frequency_mhz
    time = np.arange(0, cycles * period, period / 200)
    if quadrature_delay is None:
        quadrature_delay = feedback_delay + 2 * period + 0.1e-9
    return {
        "time": time,
        "v(clk)": clock(time, period, 0.0),
        "v(fb_clk)": clock(time, ratio * period, feedback_delay),
        "v(fb_quad)": clock(time, 8 * period, quadrature_delay),
        "i(vdivider)": np.full_like(time, current),
    }


def write(path, vectors):
    names = ["time", "v(clk)", "v(fb_clk)", "v(fb_quad)", "i(vdivider)"]
    rows = np.column_stack([vectors[name] for name in names])
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ONE FREQUENCY

def test_divide_by_eight_with_quarter_lag():
    result = divider.check(bench(800), 800)
    assert result.divides
    assert result.passes
    assert result.worst_lag_pct == pytest.approx(26.0, abs=0.05)


def test_lag_is_a_share_of_the_feedback_period():
    result = divider.check(bench(400, quadrature_delay=0.3e-9 + 5e-9), 400)
    assert result.worst_lag_pct == pytest.approx(25.0, abs=0.05)


def test_wrong_ratio_fails():
    assert not divider.check(bench(800, ratio=4), 800).passes
    assert not divider.check(bench(800, ratio=16), 800).passes


def test_glitch_on_fb_clk_fails():
    vectors = bench(800)
    time = vectors["time"]
    glitch = (time > 46.0e-9) & (time < 46.3e-9)
    vectors["v(fb_clk)"] = np.where(glitch, 1.8, vectors["v(fb_clk)"])
    assert not divider.check(vectors, 800).divides


def test_quadrature_leading_or_inverted_fails():
    period = 1.25e-9
    leading = divider.check(bench(800, quadrature_delay=0.3e-9 - 2 * period), 800)
    assert leading.divides
    assert leading.worst_lag_pct == pytest.approx(75.0, abs=0.05)
    assert not leading.passes
    inverted = divider.check(bench(800, quadrature_delay=0.3e-9 + 4 * period), 800)
    assert inverted.worst_lag_pct == pytest.approx(50.0, abs=0.05)
    assert not inverted.passes


def test_missing_quadrature_edges_fail():
    vectors = bench(800)
    vectors["v(fb_quad)"] = np.zeros_like(vectors["time"])
    result = divider.check(vectors, 800)
    assert result.worst_lag_pct is None
    assert not result.passes


def test_supply_current_and_its_sign():
    assert divider.check(bench(800, current=-120e-6), 800).supply_ua == pytest.approx(120.0, rel=1e-6)
    assert divider.check(bench(800, current=30e-6), 800).supply_ua == pytest.approx(-30.0, rel=1e-6)


def test_input_that_cannot_be_checked_raises():
    with pytest.raises(measure.MeasureError):
        divider.check(bench(800, cycles=40), 800)
    with pytest.raises(measure.MeasureError):
        divider.check(bench(400), 800)
    vectors = bench(800)
    vectors["v(clk)"] = np.full_like(vectors["time"], 1.8)
    with pytest.raises(measure.MeasureError):
        divider.check(vectors, 800)


# WORST LAG

def test_worst_lag_in_either_order():
    for lags in ([30.0, 22.0], [22.0, 30.0]):
        assert divider.Result(True, lags, 0.0).worst_lag_pct == 30.0
    for lags in ([19.0, 28.0], [28.0, 19.0]):
        assert divider.Result(True, lags, 0.0).worst_lag_pct == 19.0


def test_lag_tolerance():
    assert divider.Result(True, [25.0, 34.5], 0.0).passes
    assert not divider.Result(True, [25.0, 35.5], 0.0).passes
    assert not divider.Result(True, [14.5, 25.0], 0.0).passes
    assert not divider.Result(False, [25.0], 0.0).passes


# WHOLE BENCH

def bench_files(directory, broken=None):
    for frequency_mhz in divider.FREQUENCIES_MHZ:
        ratio = 4 if frequency_mhz == broken else 8
        write(directory / f"divider_{frequency_mhz}.txt", bench(frequency_mhz, ratio=ratio))


def test_run_prints_every_figure(tmp_path, capsys):
    bench_files(tmp_path)
    divider.run(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["divider_errors"]) == 0
    assert float(figures["idd_800_ua"]) == pytest.approx(50.0, rel=1e-4)
    for frequency_mhz in divider.FREQUENCIES_MHZ:
        assert f"fb_quad_lag_pct{frequency_mhz}" in figures


def test_run_counts_a_failing_frequency(tmp_path, capsys):
    bench_files(tmp_path, broken=100)
    divider.run(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["divider_errors"]) == 1


def test_run_fails_on_missing_or_garbled_file(tmp_path):
    bench_files(tmp_path)
    (tmp_path / "divider_300.txt").unlink()
    with pytest.raises(measure.MeasureError):
        divider.run(tmp_path)
    bench_files(tmp_path)
    path = tmp_path / "divider_40.txt"
    path.write_text(path.read_text().replace(" 1.800000000000e+00", " high", 1))
    with pytest.raises(measure.MeasureError):
        divider.run(tmp_path)
