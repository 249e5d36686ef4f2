import numpy as np
import pytest

from bench import measure
from bench import model as bench_model
from bench import parameters as bench_parameters
from bench.model import at_vctrl, sweep_references, worst_rows
from bench.parameters import (fit_filter, interpolate, null_and_gain, pole_frequency, pulse_delay, quarter_source,
                              read_table, ring_frequency)
from tests.test_model_loop import parameters


# TABLES

def test_table_reads_unordered_sweeps(tmp_path):
    (tmp_path / "t.txt").write_text(" v-sweep current\n 0 1e-6\n 1.8 2e-6\n 0 3e-6\n")
    assert read_table(tmp_path / "t.txt", 2)[:, 1] == pytest.approx([1e-6, 2e-6, 3e-6])


@pytest.mark.parametrize("text", ["", " a b\n", " a b\n 1 x\n", " a b\n 1 2 3\n", " a b\n 1 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        read_table(tmp_path / "t.txt", 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        read_table(tmp_path / "none.txt", 2)


# RING

def test_ring_frequency_skips_the_settling_periods():
    time = np.linspace(0, 20e-9, 20001)
    # 1 GHz that starts 20 % slow and settles within the first five periods
    phase = 2 * np.pi * (1e9 * time - 0.2e9 * 1e-9 * (1 - np.exp(-time / 1e-9)))
    assert ring_frequency(time, np.sin(phase - np.pi / 2)) == pytest.approx(1e9, rel=2e-3)


def test_ring_frequency_needs_its_periods():
    time = np.linspace(0, 8e-9, 8001)
    with pytest.raises(measure.MeasureError):
        ring_frequency(time, np.sin(2 * np.pi * 1e9 * time))


# FILTER

def filter_admittance(freqs, r, c1, c2):
    s = 2j * np.pi * np.asarray(freqs)
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_fit_returns_each_element():
    freqs = np.logspace(3, 8.5, 56)
    r, c1, c2 = fit_filter(freqs, filter_admittance(freqs, 1600, 1e-9, 12e-12))
    assert r == pytest.approx(1600, rel=1e-3)
    assert c1 == pytest.approx(1e-9, rel=1e-3)
    assert c2 == pytest.approx(12e-12, rel=1e-3)
    r, c1, c2 = fit_filter(freqs, filter_admittance(freqs, 800, 0.5e-9, 30e-12))
    assert (r, c1, c2) == pytest.approx((800, 0.5e-9, 30e-12), rel=1e-3)


def test_filter_fit_refuses_another_network():
    freqs = np.logspace(3, 8.5, 56)
    with pytest.raises(measure.MeasureError):
        fit_filter(freqs, np.full(len(freqs), 1 / 1600, dtype=complex))


# REPLICA POLE

def test_pole_of_a_single_pole():
    freqs = np.logspace(5, 10, 101)
    transfer = 0.7 / (1 + 1j * freqs / 50e6)
    assert pole_frequency(freqs, transfer) == pytest.approx(50e6, rel=1e-2)
    assert pole_frequency(freqs, 0.7 / (1 + 1j * freqs / 120e6)) == pytest.approx(120e6, rel=1e-2)


def test_pole_outside_the_sweep_fails():
    freqs = np.logspace(5, 7, 41)
    with pytest.raises(measure.MeasureError):
        pole_frequency(freqs, 1 / (1 + 1j * freqs / 50e6))


# PUMP

def test_null_and_gain_of_a_straight_line():
    def charge(error):
        return -40e-6 * (error - (-20e-12))
    null, gain = null_and_gain(-50e-12, charge(-50e-12), 30e-12, charge(30e-12))
    assert null == pytest.approx(-20e-12)
    assert gain == pytest.approx(40e-6)


def test_null_needs_ordered_runs_and_a_falling_charge():
    with pytest.raises(measure.MeasureError):
        null_and_gain(30e-12, -1e-15, -50e-12, 2e-15)
    with pytest.raises(measure.MeasureError):
        null_and_gain(-50e-12, -2e-15, 30e-12, 1e-15)


def pulse(time, start, stop, level, edge=50e-12):
    rising = np.clip((time - start) / edge, 0, 1)
    falling = np.clip((time - stop) / edge, 0, 1)
    return level * (rising - falling)


def test_pulse_delays_from_each_edge():
    time = np.linspace(0, 6e-9, 6001)
    current = pulse(time, 1.4e-9, 2.3e-9, 40e-6)
    on, off, plateau = pulse_delay(time, current, 1.0e-9, 2.0e-9, 1)
    assert on == pytest.approx(0.425e-9, abs=2e-12)
    assert off == pytest.approx(0.325e-9, abs=2e-12)
    assert plateau == pytest.approx(40e-6)
    on, off, plateau = pulse_delay(time, -current, 1.0e-9, 2.0e-9, -1)
    assert (on, off) == pytest.approx((0.425e-9, 0.325e-9), abs=2e-12)
    with pytest.raises(measure.MeasureError):
        pulse_delay(time, -current, 1.0e-9, 2.0e-9, 1)


def test_quarter_clock_edges_follow_the_skews():
    text = quarter_source([-1e-9, 0.0, 1e-9], 1.8)
    values = [float(field) for field in text.split("pwl(")[1].rstrip(")").split()]
    times = values[0::2]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    rises = [t for t, v, before in zip(times[1:], values[3::2], values[1::2]) if v > 0.9 and before < 0.9]
    first = bench_parameters.FIRST_EDGE
    assert rises[0] == pytest.approx(first - 1e-9 + bench_parameters.QUARTER_EDGE)
    assert rises[2] == pytest.approx(first + bench_parameters.CYCLE + bench_parameters.QUARTER_EDGE)
    assert rises[4] == pytest.approx(first + 2 * bench_parameters.CYCLE + 1e-9 + bench_parameters.QUARTER_EDGE)


# LOCK POINTS AND FIGURES

def test_interpolate_between_points_and_flat_past_the_ends():
    points = {0.5: 1.0, 0.9: 3.0}
    assert interpolate(points, 0.7) == pytest.approx(2.0)
    assert interpolate(points, 1.3) == pytest.approx(3.0)


def test_parameters_follow_the_lock_voltage():
    p = parameters(notes={"filter_by_vctrl": {"0.50": {"r_ohm": 1600, "c1_farad": 0.8e-9, "c2_farad": 12e-12},
                                              "1.30": {"r_ohm": 1600, "c1_farad": 1.0e-9, "c2_farad": 12e-12}},
                          "replica_pole_by_vctrl_hz": {"0.50": 10e6, "1.30": 90e6}})
    local = at_vctrl(p, 0.9)
    assert local.c1_farad == pytest.approx(0.9e-9)
    assert local.replica_pole_hz == pytest.approx(50e6)


def test_every_reference_is_judged_and_an_unreachable_one_is_listed():
    p = parameters(notes={"filter_by_vctrl": {"0.80": {"r_ohm": 1600, "c1_farad": 1e-9, "c2_farad": 12e-12}},
                          "replica_pole_by_vctrl_hz": {"0.80": 1e12}})
    rows, unreachable = sweep_references(p, [50e6, 100e6, 400e6])
    assert [row["f_ref_hz"] for row in rows] == [50e6, 100e6]
    assert unreachable == [(400e6, 0)]


def test_worst_rows_pick_each_worst_in_either_order():
    a = {"f_ref_hz": 50e6, "bandwidth_hz": 1.5e6, "phase_margin_deg": 70}
    b = {"f_ref_hz": 100e6, "bandwidth_hz": 2.5e6, "phase_margin_deg": 60}
    for rows in ([a, b], [b, a]):
        low, high, margin = worst_rows(rows)
        assert low is a and high is a and margin is b
    with pytest.raises(measure.MeasureError):
        worst_rows([])


# CASE FILES

def test_case_file_names_its_maker(tmp_path):
    run = parameters(notes={"cpu_s": {"ring": 200.0}, "lock_band": 1})
    run.save(tmp_path / "run.json")
    bench_model.write_case(tmp_path / "run.json", tmp_path / "case.json")
    case = type(run).load(tmp_path / "case.json")
    assert case.source.startswith("generated by make model-params")
    assert case.notes == {"lock_band": 1}
    assert case.bands == run.bands and case.r_ohm == run.r_ohm


def test_case_from_a_garbled_run_fails(tmp_path):
    (tmp_path / "run.json").write_text('{"corner": "tt"}')
    with pytest.raises(ValueError):
        bench_model.write_case(tmp_path / "run.json", tmp_path / "case.json")
