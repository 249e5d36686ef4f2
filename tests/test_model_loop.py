import math

import numpy as np
import pytest

from model.loop import (Curve, Loop, Parameters, PumpCharge, band_counts, continuous_loop, correction_sequence,
                        lock_point, loop_figures, open_loop, pick_band, pick_lock, ref_spur_rejection_db)


def parameters(**changes):
    # Each band is exponential in vctrl, 2 per volt, and the bands step by 1.25.
    vctrl = [0.5, 0.7, 0.9, 1.1, 1.3]
    bands = [{"vctrl": vctrl, "freq_hz": [1.2e9 / 1.25 ** band * math.exp(-2 * (v - 0.8)) for v in vctrl]}
             for band in range(8)]
    values = dict(corner="tt", source="made up in tests/test_model_loop.py", vdd=1.8, vhold=0.8,
                  hold_ohm=1000.0, bands=bands, icp_amps=[30e-6, 40e-6, 50e-6, 60e-6], pump_offset_s=0.0,
                  r_ohm=1600.0, c1_farad=1e-9, c2_farad=12e-12, replica_pole_hz=1e12, delay_s=0.0)
    values.update(changes)
    return Parameters(**values)


# PARAMETERS

def test_round_trip(tmp_path):
    p = parameters(pump_offset_s=-20e-12)
    p.save(tmp_path / "p.json")
    assert Parameters.load(tmp_path / "p.json") == p
    tabled = parameters(charge_table=table(30e-6, 40e-6))
    tabled.save(tmp_path / "t.json")
    assert Parameters.load(tmp_path / "t.json") == tabled


@pytest.mark.parametrize("change", [
    {"bands": []},
    {"icp_amps": [40e-6]},
    {"r_ohm": 0.0},
    {"bands": [{"vctrl": [0.5, 1.3], "freq_hz": [4e8, 8e8]}] * 8},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        parameters(**change)


def test_unknown_field_fails(tmp_path):
    (tmp_path / "p.json").write_text('{"corner": "tt", "colour": 1}')
    with pytest.raises(ValueError):
        Parameters.load(tmp_path / "p.json")


# TUNING CURVE

def test_curve_passes_its_points_and_gain():
    curve = Curve([0.5, 0.9, 1.3], [9e8, 4e8, 1e8])
    assert curve.frequency(0.9) == pytest.approx(4e8)
    exponential = Curve([0.5, 0.7, 0.9], [1e9 * math.exp(-2 * v) for v in (0.5, 0.7, 0.9)])
    assert exponential.gain(0.6) == pytest.approx(-2 * 1e9 * math.exp(-1.2), rel=1e-6)
    assert curve.vctrl_for(4e8) == pytest.approx(0.9)
    assert curve.vctrl_for(2e9) is None


# BAND RULE

@pytest.mark.parametrize("counts, band", [
    ({3: 67, 4: 60}, 3),         # faster nearer
    ({3: 70, 4: 61}, 4),         # slower nearer
    ({3: 72, 4: 55}, 3),         # slower nearer but must climb too far
    ({3: 66, 4: 62}, 3),         # tie keeps the faster
    ({0: 50, 1: 30}, 0),         # target above every band
    ({6: 90, 7: 70}, 7),         # target below every band
])
def test_band_rule(counts, band):
    assert pick_band(counts) == band
    assert pick_band(dict(reversed(list(counts.items())))) == band


def test_band_rule_needs_adjacent_bracket():
    with pytest.raises(ValueError):
        pick_band({2: 70, 5: 50})


def test_counts_and_lock_point():
    p = parameters()
    counts = band_counts(p, 99e6)
    assert counts[0] == math.floor(64 * 1.2e9 / 792e6)
    band, vctrl = lock_point(p, 100e6)
    assert band == 2                           # 768 MHz at hold, count 61, against band 1 at 76
    assert 1.2e9 / 1.25 ** 2 * math.exp(-2 * (vctrl - 0.8)) == pytest.approx(800e6, rel=1e-6)


# FILTER

def test_filter_keeps_charge_and_settles_to_its_share():
    p = parameters()
    loop = Loop(p, 100e6, 1, 0.8)
    loop._advance(1e-9, 40e-6)
    total = p.c1_farad + p.c2_farad
    assert (p.c1_farad * (loop.vzero - 0.8) + p.c2_farad * (loop.vctrl - 0.8)) * 1e15 == pytest.approx(40.0)
    for _ in range(200):
        loop._advance(1e-7, 0.0)
    assert loop.vctrl == pytest.approx(0.8 + 40e-15 / total, abs=1e-9)
    assert loop.vzero == pytest.approx(loop.vctrl, abs=1e-9)


def test_filter_difference_decays_with_r_and_series_c():
    p = parameters()
    loop = Loop(p, 100e6, 1, 0.9, vzero=0.8)
    tau = p.r_ohm * p.c1_farad * p.c2_farad / (p.c1_farad + p.c2_farad)
    loop._advance(tau, 0.0)
    assert loop.vctrl - loop.vzero == pytest.approx(0.1 / math.e, rel=1e-9)


def test_hold_pulls_toward_vhold():
    p = parameters()
    loop = Loop(p, 100e6, 1, 1.8, vzero=1.5)
    loop.hold = True
    tau = p.hold_ohm * (p.c1_farad + p.c2_farad)
    loop._advance(tau, 40e-6)
    assert loop.vctrl == pytest.approx(0.8 + 1.0 / math.e, rel=1e-9)
    assert loop.vzero == loop.vctrl


# TIME-DOMAIN LOOP

def settle(p, band, vctrl, phase_s, cycles):
    loop = Loop(p, 100e6, band, vctrl, phase_s=phase_s)
    errors = []
    for _ in range(cycles):
        loop.cycle()
        errors.append(loop.error_s)
    return loop, np.array(errors)


def test_phase_step_settles_to_the_pump_offset():
    p = parameters(pump_offset_s=-25e-12)
    band, vctrl = lock_point(p, 100e6)
    loop, errors = settle(p, band, vctrl, 500e-12, 400)
    assert errors[0] == pytest.approx(500e-12, abs=5e-12)
    assert errors[1] < errors[0]               # feedback late, so the ring speeds up
    assert errors[-1] == pytest.approx(-25e-12, abs=4e-12)
    assert loop.frequency() == pytest.approx(800e6, rel=3e-4)      # the offset packet ripples vctrl


def test_frequency_error_is_pulled_in():
    p = parameters()
    band, vctrl = lock_point(p, 100e6)
    loop, errors = settle(p, band, vctrl - 0.03, 0.0, 800)   # 6 % fast
    assert np.max(np.abs(errors)) > 2e-9                   # slips cycles first
    assert np.all(np.abs(errors[-100:]) < 100e-12)         # no more slips, only the slow tail
    assert np.all(np.diff(np.abs(errors[-100:])) < 0)
    assert loop.feedback_period() == pytest.approx(10e-9, rel=1e-4)


def test_feedback_edges_follow_the_ring():
    p = parameters()
    loop = Loop(p, 100e6, 0, 1.1, phase_s=1e-9)
    loop.hold = True
    edges = loop.cycle()
    assert len(edges) >= 1 and edges[0] == pytest.approx(1e-9, rel=1e-6)
    f_ring = loop.frequency()
    more = loop.cycle()
    if len(more) >= 2:
        assert more[1] - more[0] == pytest.approx(8 / f_ring, rel=1e-3)


def test_missing_reference_edge_has_no_error():
    p = parameters()
    loop = Loop(p, 100e6, 1, 0.9)
    loop.cycle(reference=False)
    assert loop.error_s is None


# SAMPLED OPEN LOOP

def test_open_loop_follows_the_continuous_loop_at_low_frequency():
    p = parameters()
    f = 20e3
    sampled = open_loop(p, 100e6, 1, 0.9, [f])[0]
    gain = Curve(p.bands[1]["vctrl"], p.bands[1]["freq_hz"]).gain(0.9)
    continuous = 100e6 * continuous_loop(p, 100e6, gain, 2j * math.pi * f)
    assert sampled == pytest.approx(continuous, rel=1e-3)
    assert abs(open_loop(p, 100e6, 1, 0.9, [f], icp_code=3)[0]) == pytest.approx(1.5 * abs(sampled), rel=1e-9)


def test_phase_margin_matches_the_continuous_loop_when_lags_vanish():
    p = parameters()
    band, vctrl = lock_point(p, 100e6)
    figures = loop_figures(p, 100e6, band, vctrl)
    w = 2 * math.pi * figures["crossover_hz"]
    series = p.c1_farad * p.c2_farad / (p.c1_farad + p.c2_farad)
    continuous = math.degrees(math.atan(w * p.r_ohm * p.c1_farad) - math.atan(w * p.r_ohm * series))
    # Impulses of charge into a double integrator are sampled without lag, so the crossover far
    # below the reference keeps the continuous margin.
    assert figures["phase_margin_deg"] == pytest.approx(continuous, abs=1.0)


def test_lags_cost_margin_and_current_raises_bandwidth():
    p = parameters()
    band, vctrl = lock_point(p, 100e6)
    base = loop_figures(p, 100e6, band, vctrl)
    lagged = loop_figures(parameters(replica_pole_hz=50e6, delay_s=1e-9), 100e6, band, vctrl)
    assert lagged["phase_margin_deg"] < base["phase_margin_deg"] - 2
    stronger = loop_figures(p, 100e6, band, vctrl, icp_code=3)
    assert stronger["bandwidth_hz"] > 1.3 * base["bandwidth_hz"]
    assert 0.01 < base["bandwidth_hz"] / 100e6 < 0.05


def test_spur_falls_with_offset():
    band, vctrl = 1, 0.9
    small = ref_spur_rejection_db(parameters(pump_offset_s=-10e-12), 100e6, band, vctrl)
    large = ref_spur_rejection_db(parameters(pump_offset_s=20e-12), 100e6, band, vctrl)
    assert small - large == pytest.approx(20 * math.log10(2), abs=1e-6)
    with pytest.raises(ValueError):
        ref_spur_rejection_db(parameters(), 100e6, band, vctrl)


# PHASE STEP FROM A MEASURED STATE

def first_correction(p, error_s, f_ref=100e6, gain_per_v=2.0):
    """e[0] - e[1] of a short charge packet: its voltage on C2, spreading to C1, over one period."""
    charge = p.icp(1) * error_s
    total = p.c1_farad + p.c2_farad
    tau = p.r_ohm * p.c1_farad * p.c2_farad / total
    period = 1 / f_ref
    area = charge * period / total + charge * (1 / p.c2_farad - 1 / total) * tau * (1 - math.exp(-period / tau))
    return gain_per_v * area


def test_correction_sequence_known_first_step():
    p = parameters()
    band, vctrl = lock_point(p, 100e6)
    errors = correction_sequence(p, 100e6, band, vctrl, 50e-12, cycles=5)
    assert len(errors) == 5
    assert errors[0] == pytest.approx(50e-12, abs=0.2e-12)
    assert errors[0] - errors[1] == pytest.approx(first_correction(p, 50e-12), rel=0.03)
    doubled = correction_sequence(parameters(pump_gain=2.0), 100e6, band, vctrl, 50e-12, cycles=2)
    assert doubled[0] - doubled[1] == pytest.approx(2 * (errors[0] - errors[1]), rel=0.03)


def test_correction_sequence_sign_follows_the_step():
    p = parameters()
    band, vctrl = lock_point(p, 100e6)
    late = correction_sequence(p, 100e6, band, vctrl, 500e-12, cycles=50)
    early = correction_sequence(p, 100e6, band, vctrl, -500e-12, cycles=50)
    assert late[0] == pytest.approx(500e-12, abs=1e-12) and early[0] == pytest.approx(-500e-12, abs=1e-12)
    assert np.all(np.diff(late[:10]) < 0) and np.all(np.diff(early[:10]) > 0)
    assert abs(late[-1]) < 0.5 * late[0]


def test_correction_sequence_starts_at_the_models_own_lock():
    p = parameters()
    band, vctrl = lock_point(p, 100e6)
    own = correction_sequence(p, 100e6, band, None, 100e-12, cycles=10)
    assert own == pytest.approx(correction_sequence(p, 100e6, band, vctrl, 100e-12, cycles=10), abs=1e-15)
    with pytest.raises(ValueError):
        correction_sequence(p, 100e6, band, vctrl, 100e-12, cycles=0)
    with pytest.raises(ValueError):
        correction_sequence(p, 1e9, 7, None, 100e-12)


def test_lock_from_curves_matches_lock_point():
    p = parameters()
    assert pick_lock(p.bands, p.vhold, 77e6) == lock_point(p, 77e6)


# MEASURED PUMP CHARGE

def table(up_amps, down_amps, null_s=0.0, code=1):
    """A pump whose charge is up_amps or down_amps times the error's distance from the null."""
    errors = [-300e-12, -100e-12, null_s, 100e-12, 300e-12, 600e-12]
    charges = [(null_s - e) * (up_amps if e < null_s else down_amps) for e in errors]
    return {"icp_code": code, "error_s": errors, "charge_c": charges}


def test_charge_table_reads_and_extends_its_points():
    pump = PumpCharge(table(30e-6, 40e-6, null_s=10e-12), [30e-6, 40e-6, 50e-6, 60e-6])
    femto = 1e15
    assert pump.charge(10e-12, 1) * femto == pytest.approx(0.0, abs=1e-6)
    assert pump.charge(210e-12, 1) * femto == pytest.approx(-8.0)
    assert pump.charge(-90e-12, 1) * femto == pytest.approx(3.0)
    assert pump.charge(1010e-12, 1) * femto == pytest.approx(-40.0)
    assert pump.charge(-1000e-12, 1) * femto == pytest.approx(30.3)
    assert pump.current(1, 1) * 1e6 == pytest.approx(30.0)
    assert pump.current(-1, 1) * 1e6 == pytest.approx(-40.0)
    assert pump.current(0, 1) == 0.0
    assert pump.null() * 1e12 == pytest.approx(10.0)


def test_charge_table_scales_with_the_codes_current():
    pump = PumpCharge(table(30e-6, 40e-6), [30e-6, 40e-6, 50e-6, 60e-6])
    assert pump.charge(200e-12, 3) * 1e15 == pytest.approx(1.5 * pump.charge(200e-12, 1) * 1e15)
    assert pump.current(-1, 0) * 1e6 == pytest.approx(-30.0)


@pytest.mark.parametrize("change", [
    {"icp_code": 4},
    {"error_s": [0.0, 1e-10]},
    {"error_s": [-3e-10, -1e-10, 0.0, 1e-10, 1e-10, 6e-10]},
    {"charge_c": [1e-15, 2e-15, 0.0, -1e-15, -2e-15, -3e-15]},
    {"charge_c": [3e-15, 2e-15, 1e-15, 0.5e-15, 0.2e-15, 0.1e-15]},
    {"charge_c": [3e-15, 2e-15, float("nan"), -1e-15, -2e-15, -3e-15]},
    {"charge_c": "none"},
])
def test_garbled_charge_table_fails(change):
    garbled = {**table(30e-6, 40e-6), **change}
    with pytest.raises(ValueError):
        parameters(charge_table=garbled)
    with pytest.raises(ValueError):
        parameters(charge_table={"error_s": [0.0, 1e-10, 2e-10]})


def test_linear_table_gives_the_plain_pump():
    p = parameters(pump_offset_s=-20e-12, pump_gain=0.9)
    band, vctrl = lock_point(p, 100e6)
    amps = p.icp(1)
    measured = parameters(pump_offset_s=-20e-12, pump_gain=0.9, charge_table=table(amps, amps, null_s=-20e-12))
    plain = correction_sequence(p, 100e6, band, vctrl, 500e-12, cycles=50)
    tabled = correction_sequence(measured, 100e6, band, vctrl, 500e-12, cycles=50)
    # The plain pump puts its offset charge down at the reference edge, the table at the pulse's end.
    assert tabled == pytest.approx(plain, abs=0.2e-12)


def test_each_side_of_the_table_drives_its_own_step():
    # Feedback late pumps down, so a late step follows the down current and an early one the up.
    p = parameters()
    band, vctrl = lock_point(p, 100e6)
    measured = parameters(charge_table=table(20e-6, 40e-6))
    for error_s, amps in ((500e-12, 40e-6), (-500e-12, 20e-6)):
        tabled = correction_sequence(measured, 100e6, band, vctrl, error_s, cycles=3)
        plain = correction_sequence(parameters(pump_gain=amps / p.icp_amps[1]), 100e6, band, vctrl, error_s, cycles=3)
        assert tabled == pytest.approx(plain, abs=0.05e-12)
    late = correction_sequence(measured, 100e6, band, vctrl, 500e-12, cycles=2)
    early = correction_sequence(measured, 100e6, band, vctrl, -500e-12, cycles=2)
    assert (late[0] - late[1]) == pytest.approx(-2 * (early[0] - early[1]), rel=0.1)


def test_a_cycle_delivers_the_tables_charge():
    p = parameters(charge_table=table(30e-6, 40e-6, null_s=15e-12), delay_s=0.4e-9)
    band, vctrl = lock_point(p, 100e6)
    loop = Loop(p, 100e6, band, vctrl, phase_s=200e-12)
    before = p.c1_farad * loop.vzero + p.c2_farad * loop.vctrl
    loop.cycle()
    after = p.c1_farad * loop.vzero + p.c2_farad * loop.vctrl
    assert (after - before) * 1e15 == pytest.approx(-40e-6 * (loop.error_s - 15e-12) * 1e15, rel=1e-3)


def test_hold_drops_the_tables_charge():
    p = parameters(charge_table=table(30e-6, 40e-6, null_s=15e-12))
    loop = Loop(p, 100e6, 1, 0.9, phase_s=200e-12)
    loop.hold = True
    loop.cycle()
    assert loop.packets == []
