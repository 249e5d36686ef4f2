import copy
import math

import numpy as np
import pytest

from bench import measure
from bench import noise_runs as bench_noise
from model import noise
from model.loop import Parameters, continuous_loop, curves, open_loop

F_REF = 100e6
PHASES = 32
FREQS = [1e4, 1e5, 1e6, 1e7, 1e8]


def parameters(**changes):
    vctrl = [0.5, 0.7, 0.9, 1.1, 1.3]
    bands = [{"vctrl": vctrl, "freq_hz": [1.2e9 / 1.25 ** band * math.exp(-2 * (v - 0.8)) for v in vctrl]}
             for band in range(8)]
    values = dict(corner="tt", source="made up in tests/test_noise.py", vdd=1.8, vhold=0.8,
                  hold_ohm=1000.0, bands=bands, icp_amps=[30e-6, 40e-6, 50e-6, 60e-6], pump_offset_s=0.0,
                  r_ohm=1600.0, c1_farad=1e-9, c2_farad=12e-12, replica_pole_hz=50e6, delay_s=1e-9)
    values.update(changes)
    return Parameters(**values)


def device(thermal=0.0, flicker=0.0, shared=False):
    """A device with the same noise at every phase into outp only, flicker falling as 1/f."""
    return {"shared": shared,
            "flicker_p": [[flicker * math.sqrt(1e6 / f) for f in FREQS]] * PHASES,
            "flicker_n": [[0.0] * len(FREQS)] * PHASES,
            "thermal_p": [[thermal] * len(FREQS)] * PHASES,
            "thermal_n": [[0.0] * len(FREQS)] * PHASES}


def sources(isf=lambda theta: 5e3 * np.sin(2 * np.pi * theta), devices=None, jitter=None, stages=1):
    theta = np.arange(PHASES) / PHASES
    edges = {"reference_buffer": 0.0, "pfd_input": 0.0, "divider": 0.0, "d2s": 0.0, "dcc": 0.0}
    edges.update(jitter or {})
    return {
        "corner": "tt", "band": 1, "vctrl": 0.8, "f_ring_hz": 800e6, "stages": stages,
        "isf": {"phase": theta.tolist(), "s_per_coulomb": isf(theta).tolist(),
                "dc_s_per_coulomb": float(np.mean(isf(np.arange(1000) / 1000)))},
        "cell": {"phase": theta.tolist(), "freq_hz": FREQS,
                 "devices": devices if devices is not None else {"m.xcell.a": device(thermal=1e-12)}},
        "pump": {"freq_hz": FREQS, "on_time_s": 0.2e-9,
                 "on": {"flicker": [0.0] * 5, "thermal": [0.0] * 5},
                 "off": {"flicker": [0.0] * 5, "thermal": [0.0] * 5}},
        "filter": {"freq_hz": FREQS, "vctrl_noise": [0.0] * 5},
        "edges": {"jitter_s": edges,
                  "wander": {name: {"freq_hz": FREQS, "s2_per_hz": [0.0] * 5} for name in edges}},
    }


# RING FROM ITS ISF

def test_white_noise_of_a_sine_isf():
    flicker, thermal = noise.ring_velocity(sources(stages=4))
    # <h^2> a^2 for h = A sin, four stages
    assert thermal == pytest.approx(np.full(5, 4 * 5e3 ** 2 / 2 * 1e-24), rel=1e-3)
    assert np.all(flicker == 0)


def test_flicker_follows_the_isf_mean_only():
    isf = lambda theta: 5e3 * np.sin(2 * np.pi * theta) + 200.0
    own = noise.ring_velocity(sources(isf, {"m.xcell.a": device(flicker=1e-12)}, stages=4))[0]
    shared = noise.ring_velocity(sources(isf, {"m.xbias.a": device(flicker=1e-12, shared=True)}, stages=4))[0]
    expected = (200.0 * 1e-12) ** 2 * 1e6 / np.array(FREQS)
    assert own == pytest.approx(4 * expected, rel=1e-6)
    assert shared == pytest.approx(16 * expected, rel=1e-6)


def test_outn_uses_the_isf_half_a_cycle_on():
    # h(theta + 1/2) = -h(theta) for a sine, so equal currents into outp and outn with opposite
    # signs add, and with the same sign cancel
    base = device(thermal=1e-12)
    opposite = dict(base, thermal_n=[[-1e-12] * 5] * PHASES)
    same = dict(base, thermal_n=[[1e-12] * 5] * PHASES)
    adding = noise.ring_velocity(sources(devices={"m.xcell.a": opposite}))[1]
    cancelling = noise.ring_velocity(sources(devices={"m.xcell.a": same}))[1]
    assert adding == pytest.approx(np.full(5, 4 * 5e3 ** 2 / 2 * 1e-24), rel=1e-3)
    assert np.all(cancelling < 1e-6 * adding)


def test_free_ring_white_frequency_noise_integrates_to_its_closed_form():
    # With the loop gain negligible the ring is free: S_x = S_v / (2 pi f)^2
    p = parameters(pump_gain=1e-12)
    band = 1
    vctrl = curves(p)[band].vctrl_for(800e6)
    result = noise.jitter(p, F_REF, band, vctrl, sources(), points=2000)
    velocity = 5e3 ** 2 / 2 * 1e-24
    f1, f2 = noise.BAND_HZ
    expected = math.sqrt(velocity / (4 * math.pi ** 2) * (1 / f1 - 1 / f2))
    assert result["rms_ps"]["ring"] * 1e-12 == pytest.approx(expected, rel=0.01)
    assert result["ring_flicker_share"] == pytest.approx(0, abs=1e-12)


def test_loop_shapes_the_ring_high_pass():
    p = parameters()
    vctrl = curves(p)[1].vctrl_for(800e6)
    free = noise.jitter(p, F_REF, 1, vctrl, sources(), limits=(1e4, 1e5))["rms_ps"]["ring"]
    closed_loop = noise.jitter(parameters(pump_gain=1e-12), F_REF, 1, vctrl, sources(), limits=(1e4, 1e5))
    assert free < 0.05 * closed_loop["rms_ps"]["ring"]


# SOURCES OUTSIDE THE RING

def test_reference_side_white_jitter_passes_in_band():
    # far below the loop bandwidth the closed loop passes the reference side whole:
    # sigma^2 spread over f_ref / 2, integrated over the band
    p = parameters()
    vctrl = curves(p)[1].vctrl_for(800e6)
    sigma = 1e-12
    result = noise.jitter(p, F_REF, 1, vctrl, sources(jitter={"reference_buffer": sigma}), limits=(1e3, 3e4))
    expected = math.sqrt(2 * sigma ** 2 / F_REF * (3e4 - 1e3))
    assert result["rms_ps"]["reference_buffer"] * 1e-12 == pytest.approx(expected, rel=0.02)


def test_reference_side_is_cut_above_the_loop():
    p = parameters()
    vctrl = curves(p)[1].vctrl_for(800e6)
    high = noise.jitter(p, F_REF, 1, vctrl, sources(jitter={"pfd_input": 1e-12}), limits=(2e7, 5e7))
    flat = math.sqrt(2 * 2 * 1e-24 / F_REF * 3e7)
    assert high["rms_ps"]["pfd"] * 1e-12 < 0.3 * flat


def test_output_side_jitter_is_unshaped():
    p = parameters()
    vctrl = curves(p)[1].vctrl_for(800e6)
    sigma = 2e-12
    result = noise.jitter(p, F_REF, 1, vctrl, sources(jitter={"dcc": sigma}))
    f1, f2 = noise.BAND_HZ
    assert result["rms_ps"]["dcc"] * 1e-12 == pytest.approx(math.sqrt(2 * sigma ** 2 / 800e6 * (f2 - f1)), rel=1e-3)


def test_pump_noise_counts_during_its_on_time():
    pump = sources()["pump"]
    pump["on"] = {"flicker": [2e-11] * 5, "thermal": [1e-11] * 5}
    d = pump["on_time_s"] * F_REF
    psd = noise.pump_psd(pump, F_REF, np.array([1e6]))
    assert psd[0] == pytest.approx(d ** 2 * 4e-22 + d * 1e-22, rel=1e-6)


def test_pump_and_filter_enter_at_vctrl():
    p = parameters()
    vctrl = curves(p)[1].vctrl_for(800e6)
    data = sources()
    data["filter"]["vctrl_noise"] = [5e-9] * 5
    result = noise.jitter(p, F_REF, 1, vctrl, data, limits=(1e6, 1.1e6), points=50)
    f = 1.05e6
    s = 2j * math.pi * f
    gain = curves(p)[1].gain(vctrl)
    loop = open_loop(p, F_REF, 1, vctrl, [f])[0]
    tuning = abs(gain / (800e6 * s) / (1 + s / (2 * math.pi * p.replica_pole_hz)))
    expected = math.sqrt((5e-9 * tuning / abs(1 + loop)) ** 2 * 1e5)
    assert result["rms_ps"]["filter"] * 1e-12 == pytest.approx(expected, rel=0.05)
    assert continuous_loop(p, F_REF, gain, s) != 0


def test_total_is_the_root_sum():
    p = parameters()
    vctrl = curves(p)[1].vctrl_for(800e6)
    result = noise.jitter(p, F_REF, 1, vctrl, sources(jitter={"d2s": 1e-12, "reference_buffer": 1e-12}))
    assert result["jitter_rms_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in result["rms_ps"].values())))


@pytest.mark.parametrize("garble", [
    lambda s: s.pop("isf"),
    lambda s: s["isf"].pop("dc_s_per_coulomb"),
    lambda s: s["isf"]["s_per_coulomb"].__setitem__(3, float("nan")),
    lambda s: s["cell"]["devices"]["m.xcell.a"].__setitem__("thermal_p", [[-1e-12] * 5] * PHASES),
    lambda s: s["cell"]["devices"]["m.xcell.a"].__setitem__("flicker_p", [[0.0] * 4] * PHASES),
    lambda s: s["cell"].__setitem__("devices", {}),
    lambda s: s["edges"]["jitter_s"].pop("divider"),
    lambda s: s["edges"]["wander"]["dcc"].__setitem__("s2_per_hz", [1e-30] * 4),
    lambda s: s["pump"].__setitem__("on_time_s", 0.0),
    lambda s: s["filter"].__setitem__("vctrl_noise", [1e-9] * 3),
    lambda s: s["pump"].__setitem__("freq_hz", FREQS[::-1]),
    lambda s: s.__setitem__("stages", 0),
])
def test_garbled_sources_fail(garble):
    data = copy.deepcopy(sources())
    garble(data)
    p = parameters()
    with pytest.raises((ValueError, KeyError)):
        noise.jitter(p, F_REF, 1, curves(p)[1].vctrl_for(800e6), data)


# BENCH MEASUREMENTS

def edge_train(period, count, kicks, start=1e-9, creep=0.0):
    """Rising edges of a ring whose later edges move by each kick's shift."""
    times = start + period * np.arange(count) + creep * np.arange(count) ** 2
    for at, shift in kicks:
        times[times > at + bench_noise.KICK_HALF_WIDTH] += shift
    return times


def test_kick_shifts_read_phase_and_shift():
    period = 1.25e-9
    plan = [(1e-9 + (4 + 5 * j + phase) * period, 3e-16) for j, phase in enumerate([0.1, 0.35, 0.6, 0.85])]
    shifts = [1.5e-12, -0.5e-12, 0.8e-12, -2e-12]
    edges = edge_train(period, 30, [(at, shift) for (at, _), shift in zip(plan, shifts)], creep=1e-16)
    results = bench_noise.kick_shifts(edges, period * 1.0003, plan)
    for (phase, shift, charge), expected_phase, expected in zip(results, [0.1, 0.35, 0.6, 0.85], shifts):
        assert phase == pytest.approx(expected_phase, abs=0.01)
        assert shift == pytest.approx(expected, abs=0.02e-12)
        assert charge == 3e-16


def test_kick_shifts_need_edges_between_kicks():
    period = 1.25e-9
    plan = [(1e-9 + 4.1 * period, 3e-16), (1e-9 + 4.6 * period, 3e-16)]
    with pytest.raises(measure.MeasureError):
        bench_noise.kick_shifts(edge_train(period, 20, []), period, plan)


def test_isf_from_kicks():
    phases = np.arange(32) / 32
    shifts = [(phase, 3e-16 * 5e3 * math.sin(2 * math.pi * phase), bench_noise.KICK_CHARGE) for phase in phases]
    isf = bench_noise.isf_from_kicks(shifts)
    assert isf["rms_s_per_coulomb"] == pytest.approx(5e3 / math.sqrt(2), rel=0.01)
    assert isf["kick_mean_s_per_coulomb"] == pytest.approx(0, abs=1e-6)
    assert isf["s_per_coulomb"][8] == pytest.approx(5e3)
    doubled = [(phase, 2 * shift, 2 * charge) for phase, shift, charge in shifts]
    assert bench_noise.isf_from_kicks(doubled)["rms_s_per_coulomb"] == pytest.approx(5e3 / math.sqrt(2), rel=0.01)
    with pytest.raises(measure.MeasureError):
        bench_noise.isf_from_kicks(shifts[:10])


def test_kick_plan_spans_one_cycle_after_the_first_edge():
    kicks = bench_noise.kick_plan(10e-9, 1.25e-9)
    assert len(kicks) == bench_noise.KICK_PHASES
    assert kicks[0] == (10e-9 + 4 * 1.25e-9, bench_noise.KICK_CHARGE)
    assert kicks[5][0] == pytest.approx(10e-9 + (4 + 25 + 5 / bench_noise.KICK_PHASES) * 1.25e-9)


def test_kick_start_from_the_mean_of_the_steady_runs():
    index = np.arange(60)
    up = (1.2410e-9, 0.3e-9 + 1.2410e-9 * index)
    down = (1.2384e-9, 0.2e-9 + 1.2384e-9 * index)
    period, first = bench_noise.kick_start({1: up, -1: down}, free_end=60e-9)
    assert period == pytest.approx(1.2397e-9)
    mean = 0.25e-9 + 1.2397e-9 * index
    assert first == pytest.approx(mean[mean + 4 * 1.2397e-9 >= 60e-9][0])
    assert first + 4 * period >= 60e-9 > first + 3 * period
    period, first = bench_noise.kick_start({1: down, -1: up}, free_end=60e-9)
    assert period == pytest.approx(1.2397e-9)
    with pytest.raises(measure.MeasureError):
        bench_noise.kick_start({1: up, -1: down}, free_end=200e-9)


def test_free_window_is_the_start_of_the_kicked_run():
    wave = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(o1p)": np.array([4.0, 5.0, 6.0, 7.0])}
    start = bench_noise.before(wave, 2.0)
    assert start["time"].tolist() == [0.0, 1.0] and start["v(o1p)"].tolist() == [4.0, 5.0]


def test_steady_sensitivity_sign_and_scale():
    period = 1.25e-9
    faster_down = {1: period * (1 + 1e-3), -1: period * (1 - 1e-3)}
    assert bench_noise.steady_sensitivity(faster_down, period) == pytest.approx(2e-3 / (2 * 5e-6))
    assert bench_noise.steady_sensitivity({1: faster_down[-1], -1: faster_down[1]}, period) == pytest.approx(-200.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_transfer_sign(sign):
    direct = np.array([1.0, 2.0, 0.5])
    other = np.array([0.5, 1.0, 2.0])
    difference = np.abs(direct - sign * other)
    assert bench_noise.transfer_sign(direct, other, difference) == sign


def test_device_noise_splits_flicker_and_thermal():
    vectors = {
        "frequency": np.array([1e4, 1e6]),
        "onoise_spectrum": np.array([5.0, 1.0]),
        "onoise.m.x1.mn": np.array([5.0, 1.0]),
        "onoise.m.x1.mn.1overf": np.array([4.0, 0.0]),
        "onoise.m.x1.mn.id": np.array([3.0, 1.0]),
        "onoise.r.x2.r1": np.array([2.0, 2.0]),
    }
    parts = bench_noise.device_noise(vectors)
    assert set(parts) == {"m.x1.mn", "r.x2.r1"}
    assert parts["m.x1.mn"][0] == pytest.approx([4.0, 0.0])
    assert parts["m.x1.mn"][1] == pytest.approx([3.0, 1.0])
    assert parts["r.x2.r1"][1] == pytest.approx([2.0, 2.0])
    with pytest.raises(measure.MeasureError):
        bench_noise.device_noise({"frequency": np.array([1.0])})


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e4
\t2.0e-9
\t1.0e-12
 1\t1.0e5
\t3.0e-9
\t4.0e-12
"""


def test_read_raw(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    vectors = bench_noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e4, 1e5])
    assert vectors["onoise_spectrum"] == pytest.approx([1e-12, 4e-12])


@pytest.mark.parametrize("text", [RAW.replace("\t4.0e-12\n", ""), RAW.replace("3.0e-9", "nan"),
                                  RAW.replace("Values:", "Valuez:"), ""])
def test_garbled_raw_fails(tmp_path, text):
    path = tmp_path / "a.raw"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        bench_noise.read_raw(path)
    with pytest.raises(measure.MeasureError):
        bench_noise.read_raw(tmp_path / "missing.raw")


def test_pulse_charge():
    period = 10e-9
    time = np.linspace(0, 4 * period, 40001)
    current = np.where((time % period) < 0.2e-9, 40e-6, 1e-9)
    assert bench_noise.pulse_charge(time, current, period, period) == pytest.approx(40e-6 * 0.2e-9, rel=0.02)
    with pytest.raises(measure.MeasureError):
        bench_noise.pulse_charge(time, -current, period, period)
    with pytest.raises(measure.MeasureError):
        bench_noise.pulse_charge(time[time < 1.5 * period], current[time < 1.5 * period], period, period)


def pump_pulses(width, amps, idle=2e-9, period=10e-9):
    time = np.linspace(0, 4 * period, 40001)
    return time, np.where((time % period) < width, amps, idle)


def test_on_time_of_each_half():
    up_time, up = pump_pulses(0.2e-9, 40e-6)
    down_time, down = pump_pulses(0.3e-9, -50e-6, idle=-2e-9)
    assert bench_noise.on_time(up_time, up, 40e-6, 10e-9, 10e-9) == pytest.approx(0.2e-9, rel=0.02)
    assert bench_noise.on_time(down_time, down, -50e-6, 10e-9, 10e-9) == pytest.approx(0.3e-9, rel=0.02)
    assert bench_noise.on_time(up_time, up, 80e-6, 10e-9, 10e-9) == pytest.approx(0.1e-9, rel=0.02)


def test_on_time_refuses_a_swapped_sign_or_no_current():
    time, up = pump_pulses(0.2e-9, 40e-6)
    with pytest.raises(measure.MeasureError):
        bench_noise.on_time(time, up, -40e-6, 10e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        bench_noise.on_time(time, up, 0.0, 10e-9, 10e-9)


def test_edge_jitter_known_answer():
    # 10 nV/rtHz over 0.55 / 50 ps = 11 GHz is 1.05 mV; over 1 V/ns it is 1.05 ps
    slope_out = 0.8 * 1.8 / 50e-12
    jitter = bench_noise.edge_jitter(10e-9, 1e9, slope_out, 1.8)
    assert jitter == pytest.approx(1e-8 * math.sqrt(0.55 / 50e-12) / 1e9, rel=1e-9)
    assert bench_noise.edge_jitter(10e-9, 2e9, slope_out, 1.8) == pytest.approx(jitter / 2)


def test_white_level_and_read_value(tmp_path):
    frequency = np.logspace(4, 11, 71)
    density = np.where(frequency < 1e6, 1e-7, 1e-8)
    assert bench_noise.white_level(frequency, density) == pytest.approx(1e-8)
    with pytest.raises(measure.MeasureError):
        bench_noise.white_level(frequency[:20], density[:20])
    path = tmp_path / "value.txt"
    path.write_text("up_current = -3.9e-05\n")
    assert bench_noise.read_value(path, "up_current") == pytest.approx(-3.9e-5)
    path.write_text("up_current = nan\n")
    with pytest.raises(measure.MeasureError):
        bench_noise.read_value(path, "up_current")


def test_slow_wander_adds_to_the_output_side():
    p = parameters()
    vctrl = curves(p)[1].vctrl_for(800e6)
    data = sources()
    data["edges"]["wander"]["d2s"]["s2_per_hz"] = [1e-30] * 5
    result = noise.jitter(p, F_REF, 1, vctrl, data)
    f1, f2 = noise.BAND_HZ
    assert result["rms_ps"]["d2s"] * 1e-12 == pytest.approx(math.sqrt(1e-30 * (f2 - f1)), rel=1e-3)


def test_wander_is_the_excess_over_white():
    frequency = np.array([1e4, 1e6, 1e8, 1e9])
    density = np.array([5e-8, 2e-8, 1e-8, 1e-8])
    slow = bench_noise.wander((frequency, density), 1e-8, 1e9)
    assert slow["freq_hz"] == [1e4, 1e6, 1e8]
    assert slow["s2_per_hz"] == pytest.approx([24e-16 / 1e18, 3e-16 / 1e18, 0.0])


def test_isf_mean_comes_from_the_steady_current_runs():
    data = sources(stages=4, devices={"m.xcell.a": device(flicker=1e-12)})
    data["isf"]["dc_s_per_coulomb"] = 300.0
    theta = np.arange(PHASES) / PHASES
    assert noise.isf_at(data["isf"], theta) == pytest.approx(5e3 * np.sin(2 * np.pi * theta) + 300.0, abs=1e-6)
    flicker = noise.ring_velocity(data)[0]
    assert flicker == pytest.approx(4 * (300.0 * 1e-12) ** 2 * 1e6 / np.array(FREQS), rel=1e-6)
