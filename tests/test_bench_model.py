import json
import math
from dataclasses import fields

import numpy as np
import pytest

from bench import measure
from bench import model as bench_model
from bench import parameters as bench_parameters
from bench.model import at_vctrl, sweep_references, worst_rows
from bench.parameters import (LockParameters, fit_filter, interpolate, long_pulses, pole_frequency, pulse_delay, pump_control,
                              read_pump, read_table, ring_frequency)
from bench.spice import SimulationError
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


def ring(band, v):
    """Bands 1.25 apart, each falling by e per volt from 1.2 GHz in band 0 at 0.8 V."""
    return 1.2e9 / 1.25 ** band * math.exp(-(v - 0.8))


class FakeRing:
    """Stands in for the ring runs: known frequencies, with the guesses and runs recorded."""

    def __init__(self, short=()):
        self.runs = []
        self.short = set(short)          # (band, vctrl) whose first run holds too few periods

    def __call__(self, runs, band, points, tag):
        self.runs.append((band, [point for point in points], tag))
        found = []
        for v, guess in points:
            first = (band, v) in self.short and not tag.endswith("_again")
            found.append(None if first else ring(band, v))
        return found


def test_lock_band_keeps_the_band_that_the_rule_picks(monkeypatch):
    fake = FakeRing()
    monkeypatch.setattr(bench_parameters, "run_ring_points", fake)
    # At 0.8 V band 1 counts 76 and band 2 counts 61, nearer 64 and not under 56, so band 2 is kept.
    band, counts, curve = bench_parameters.measure_lock_band(None, 0.8, 100e6)
    assert counts[1] == 76 and counts[2] == 61
    assert band == 2
    assert curve["vctrl"] == [0.7, 0.8, 0.9, 1.0]
    assert curve["freq_hz"] == pytest.approx([ring(2, v) for v in curve["vctrl"]])
    assert [run[0] for run in fake.runs] == [0, *range(8), 2]

    # From 110 MHz band 2 counts 55, under 56, so the faster band 1 (69) is kept.
    band, counts, curve = bench_parameters.measure_lock_band(None, 0.8, 110e6)
    assert counts[1] == 69 and counts[2] == 55
    assert band == 1
    assert curve["freq_hz"] == pytest.approx([ring(1, v) for v in curve["vctrl"]])


def test_lock_band_guesses_the_preset_as_the_whole_tuning_does(monkeypatch):
    fake = FakeRing()
    monkeypatch.setattr(bench_parameters, "run_ring_points", fake)
    bench_parameters.measure_lock_band(None, 0.8, 100e6)
    at_hold = {band: points[0][1] for band, points, tag in fake.runs if tag == "_hold"}

    whole = FakeRing()
    monkeypatch.setattr(bench_parameters, "run_ring_points", whole)
    bench_parameters.measure_tuning(None, 0.8, [100e6])
    held = [(band, points) for band, points, tag in whole.runs if tag == "_hold"]
    assert [band for band, _ in held] == list(range(8))
    for band, points in held:
        assert dict(points)[0.8] == pytest.approx(at_hold[band])


def test_tuning_gives_kept_bands_every_point_and_the_rest_the_ends(monkeypatch):
    fake = FakeRing()
    monkeypatch.setattr(bench_parameters, "run_ring_points", fake)
    # At 0.8 V the rule keeps band 2 from 100 MHz and band 1 from 110 MHz.
    bands, kept = bench_parameters.measure_tuning(None, 0.8, [100e6, 110e6])
    assert kept == [1, 2]
    for band, curve in enumerate(bands):
        expected = [0.5, 0.7, 0.8, 0.9, 1.0, 1.3] if band in kept else [0.5, 0.8, 1.3]
        assert curve["vctrl"] == expected
        assert curve["freq_hz"] == pytest.approx([ring(band, v) for v in expected])
    assert sum(len(points) for _, points, _ in fake.runs) == 1 + 8 + 1 + 5 * 2 + 2 * 5


def test_lock_band_runs_a_short_point_again_and_fails_without_periods(monkeypatch):
    fake = FakeRing(short=[(2, 1.0)])
    monkeypatch.setattr(bench_parameters, "run_ring_points", fake)
    band, _, curve = bench_parameters.measure_lock_band(None, 0.8, 100e6)
    assert curve["freq_hz"][-1] == pytest.approx(ring(2, 1.0))
    first, again = fake.runs[-2], fake.runs[-1]
    assert again[2] == "_again" and again[1] == [(1.0, dict(first[1])[1.0] / 2)]

    monkeypatch.setattr(bench_parameters, "run_ring_points", lambda runs, band, points, tag: [None] * len(points))
    with pytest.raises(SimulationError):
        bench_parameters.measure_lock_band(None, 0.8, 100e6)


def test_lock_parameters_hold_the_kept_band_alone(tmp_path):
    full = parameters()
    values = {item.name: getattr(full, item.name) for item in fields(full)}
    lock = LockParameters(**{**values, "bands": full.bands[2:3]}, lock_band=2, lock_vctrl=0.85)
    lock.save(tmp_path / "lock.json")
    assert json.loads((tmp_path / "lock.json").read_text())["lock_band"] == 2
    with pytest.raises(ValueError):
        LockParameters(**values, lock_band=2, lock_vctrl=0.85)
    with pytest.raises(ValueError):
        LockParameters(**{**values, "bands": full.bands[2:3]}, lock_band=8, lock_vctrl=0.85)
    rising = {"vctrl": [0.5, 1.3], "freq_hz": [4e8, 8e8]}
    with pytest.raises(ValueError):
        LockParameters(**{**values, "bands": [rising]}, lock_band=2, lock_vctrl=0.85)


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

PUMP_ECHO = """failed = 0
null_s = -3.55239E-11
gain_a = 4.18336E-05
leak_a = -9.96074E-13
supply_v = 1.8
tries = 1
up0_a = 3.03604E-05
up1_a = 3.8359E-05
up2_a = 4.52982E-05
up3_a = 5.13217E-05
down0_a = -2.90583E-05
down1_a = -3.82507E-05
down2_a = -4.71502E-05
down3_a = -5.57148E-05
"""


def test_pump_figures_as_echoed(tmp_path):
    (tmp_path / "pump.txt").write_text(PUMP_ECHO)
    figures = read_pump(tmp_path / "pump.txt")
    assert figures["null_s"] == pytest.approx(-35.5239e-12)
    assert figures["gain_amps"] == pytest.approx(41.8336e-6)
    assert figures["up_amps"][3] == pytest.approx(51.3217e-6)
    assert figures["down_amps"][0] == pytest.approx(29.0583e-6)
    assert figures["icp_amps"][3] == pytest.approx((51.3217e-6 + 55.7148e-6) / 2)
    assert figures["icp_amps"][0] == pytest.approx((30.3604e-6 + 29.0583e-6) / 2)


@pytest.mark.parametrize("change", [
    ("failed = 0", "failed = 1"),
    ("gain_a = 4.18336E-05\n", ""),
    ("null_s = -3.55239E-11", "null_s = nan"),
    ("null_s = -3.55239E-11", "null_s = x"),
    ("gain_a = 4.18336E-05", "gain_a = -4.18336E-05"),
    ("up2_a = 4.52982E-05", "up2_a = -4.52982E-05"),
    ("down1_a = -3.82507E-05", "down1_a = 3.82507E-05"),
    ("leak_a = -9.96074E-13\n", "leak_a = -9.96074E-13\nleak_a = 0\n"),
])
def test_garbled_pump_figures_fail(tmp_path, change):
    (tmp_path / "pump.txt").write_text(PUMP_ECHO.replace(*change))
    with pytest.raises(measure.MeasureError):
        read_pump(tmp_path / "pump.txt")


def test_missing_pump_figures_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        read_pump(tmp_path / "none.txt")


def test_pump_deck_is_the_pump_bench_circuit_with_a_search_of_its_own():
    control = pump_control(0.82, 1.8, 10e-9)
    text = "\n".join(control)
    assert "alterparam vc = 0.82" in text
    assert "alter vicp0_src dc = 0" in text and "alter vicp1_src dc = 1.8" in text
    assert "let q1 = q1 + leak*period" in text
    assert text.count("reset") == 5
    # the running code comes last in each DC block, so its leak and the deck's own code stand
    ups = [line for line in control if line.startswith("let up")]
    assert ups[-1] == "let up3 = i(vsense)"
    assert not any("@" in line for line in control)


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


def long_pulse_wave(up_lead=0.6e-9, down_lag=1.0e-9, on=0.3e-9, off=0.2e-9, period=10e-9):
    """Reference and feedback edges of five cycles, the feedback leading in cycles 0 to 2 and
    lagging after, with the net current of each pulse starting on after its first edge and ending off
    after its second."""
    time = np.linspace(0, 5 * period, 50001)
    reference = [1e-9 + k * period for k in range(5)]
    feedback = [edge - up_lead if k < 3 else edge + down_lag for k, edge in enumerate(reference)]
    half = 25e-12                      # a 50 ps edge crosses its middle half an edge after it starts
    ref = sum(pulse(time, edge - half, edge + period / 2, 1.8) for edge in reference)
    fb = sum(pulse(time, edge - half, edge + period / 2, 1.8) for edge in feedback)
    current = sum(pulse(time, min(r, f) + on - half, max(r, f) + off - half, 50e-6 if f < r else -60e-6)
                  for r, f in zip(reference, feedback))
    return {"time": time, "v(ref_pfd)": ref, "v(fb)": fb, "i(vsense)": current}


def test_long_pulses_give_each_delay_and_current():
    delays, currents = long_pulses(long_pulse_wave(), 1.8)
    assert delays == pytest.approx([0.3e-9, 0.2e-9, 0.3e-9, 0.2e-9], abs=3e-12)
    assert currents == pytest.approx([50e-6, 60e-6])
    delays, _ = long_pulses(long_pulse_wave(on=0.15e-9, off=0.45e-9), 1.8)
    assert delays == pytest.approx([0.15e-9, 0.45e-9, 0.15e-9, 0.45e-9], abs=3e-12)


def test_long_pulses_need_the_feedback_first_then_last():
    with pytest.raises(measure.MeasureError):
        long_pulses(long_pulse_wave(up_lead=-0.6e-9), 1.8)
    wave = long_pulse_wave()
    with pytest.raises(measure.MeasureError):
        long_pulses({**wave, "v(ref_pfd)": wave["v(fb)"], "v(fb)": wave["v(ref_pfd)"]}, 1.8)


def test_long_pulses_need_five_cycles():
    wave = long_pulse_wave()
    keep = wave["time"] < 35e-9
    with pytest.raises(measure.MeasureError):
        long_pulses({name: values[keep] for name, values in wave.items()}, 1.8)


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


# LOOP BENCH: STEPPED REFERENCE, CHARGE TABLE AND THE MODEL FROM THE STEP

def test_reference_steps_early_at_its_edge():
    from bench.loop import stepped_reference
    text = stepped_reference(1.8, 2e-9, 10e-9, 100e-9, 8, 500e-12)
    values = [float(field) for line in text.splitlines()[1:-1] for field in line[2:].split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    rises = [t for t, level, before in zip(times[1:], levels[1:], levels) if level > before]
    starts = [t - 100e-12 for t in rises]
    assert starts[:8] == pytest.approx([2e-9 + k * 10e-9 for k in range(8)])
    assert starts[8:] == pytest.approx([2e-9 + k * 10e-9 - 500e-12 for k in range(8, len(starts))])


def test_charge_table_is_sorted_and_must_hold_the_null(tmp_path):
    (tmp_path / "t.txt").write_text("error_s charge_c\n1e-11 -2e-16\n-2e-11 2e-15\n7e-10 -4e-14\n-3e-10 1.7e-14\n")
    table = bench_parameters.read_charge_table(tmp_path / "t.txt")
    assert table["error_s"] == pytest.approx([-3e-10, -2e-11, 1e-11, 7e-10])
    assert table["charge_c"][0] == pytest.approx(1.7e-14)
    (tmp_path / "u.txt").write_text("error_s charge_c\n1e-11 -2e-16\n2e-11 -3e-16\n7e-10 -4e-14\n")
    with pytest.raises(measure.MeasureError):
        bench_parameters.read_charge_table(tmp_path / "u.txt")


def test_pump_deck_with_a_table_runs_the_table_about_the_null_skew():
    text = "\n".join(pump_control(0.82, 1.8, 10e-9, table=True))
    assert text.count("reset") == 5 + len(bench_parameters.TABLE_OFFSETS)
    assert "let skew1 = nullskew + -3e-10" in text
    assert "tran 5p $&endpair 0 20p" in text and "50p" not in text


def test_model_follows_the_transistors_from_the_state_at_the_step():
    from bench.loop import compare_model
    p = parameters()
    lock = LockParameters(**{**{item.name: getattr(p, item.name) for item in fields(p)}, "bands": p.bands[1:2]},
                          lock_band=1, lock_vctrl=0.8)
    from model.loop import correction_sequence, curves
    vlock = curves(lock)[0].vctrl_for(800e6)
    expected = correction_sequence(lock, 100e6, 0, vlock, 500e-12, cycles=50, icp_code=3)
    shift, model, error = compare_model(lock, vlock, vlock, vlock, expected)
    assert shift == pytest.approx(0.0, abs=1e-9)
    assert model == pytest.approx(expected, rel=1e-3)
    assert error < 1
