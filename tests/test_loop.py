import numpy as np
import pytest

from bench import loop, measure


def sampled_loop(gain, cycles=60, step=500e-12, offset=-50e-12):
    """Errors of a type-2 sampled loop after a phase step, each correction scaled by gain."""
    errors = [step]
    frequency = 0.0
    for _ in range(cycles - 1):
        frequency += gain * 0.02 * (errors[-1] - offset)
        errors.append(errors[-1] - gain * 0.15 * (errors[-1] - offset) - frequency)
    return np.array(errors)


# MODEL AGAINST TRANSISTORS

def test_model_error_of_the_same_loop_is_zero():
    errors = sampled_loop(1.0)
    assert loop.model_error_pct(errors, errors) == pytest.approx(0.0, abs=1e-9)


def test_first_order_gain_error_reads_its_size():
    transistor = 500e-12 * 0.9 ** np.arange(50)
    model = 500e-12 * 0.85 ** np.arange(50)
    assert loop.model_error_pct(transistor, model) == pytest.approx(50.0, rel=1e-9)
    assert loop.model_error_pct(model, transistor) == pytest.approx(100 / 3, rel=1e-9)


def test_gain_error_of_one_and_a_half_reads_near_half():
    transistor = sampled_loop(1.0)
    assert 45 < loop.model_error_pct(transistor, sampled_loop(1.5)) < 60
    assert 28 < loop.model_error_pct(transistor, sampled_loop(1 / 1.5)) < 40
    assert loop.model_error_pct(transistor, sampled_loop(1.05)) < 10


def test_model_error_finds_the_worst_cycle_early_or_late():
    transistor = np.linspace(500e-12, 10e-12, 50)
    early = transistor.copy()
    early[1] += 20e-12
    late = transistor.copy()
    late[48] += 20e-12
    step = 490e-12 / 49
    assert loop.model_error_pct(transistor, early) == pytest.approx(100 * 20e-12 / step)
    assert loop.model_error_pct(transistor, late) == pytest.approx(100 * 20e-12 / step)


def test_model_error_looks_at_the_first_cycles_only():
    transistor = sampled_loop(1.0, cycles=80)
    model = transistor.copy()
    model[60:] += 100e-12
    assert loop.model_error_pct(transistor, model) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("transistor, model", [
    (sampled_loop(1.0)[:49], sampled_loop(1.0)),
    (sampled_loop(1.0), sampled_loop(1.0)[:10]),
    (sampled_loop(1.0), None),
    (["a"] * 50, sampled_loop(1.0)),
    (np.full(50, np.nan), sampled_loop(1.0)),
    (np.ones((50, 2)), sampled_loop(1.0)),
    (np.full(50, -54e-12), sampled_loop(1.0)),
])
def test_model_error_refuses_short_garbled_or_flat_input(transistor, model):
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(transistor, model)


# SETTLING

def test_settled_on_a_flat_tail():
    errors = sampled_loop(1.0, cycles=300)
    assert loop.settled(errors)
    assert not loop.settled(errors[:20])


def test_not_settled_on_a_slope():
    errors = np.concatenate([np.full(30, -50e-12), -50e-12 + 0.15e-12 * np.arange(30)])
    assert not loop.settled(errors)
    assert not loop.settled(-errors)
    assert loop.settled(errors[::-1])


def test_not_settled_at_a_turning_point():
    k = np.arange(40)
    errors = 700e-12 - 0.05e-12 * (k - 31.5) ** 2
    assert loop.trend(errors) == pytest.approx(0.0, abs=1e-18)
    assert not loop.settled(errors)
    assert not loop.settled(-errors)


def test_trend_ignores_the_comparator_ripple():
    k = np.arange(80)
    bumps = np.where(k % 8 == 5, 1.5e-12, 0.0)
    assert loop.trend(-20e-12 + bumps) == pytest.approx(0.0, abs=1e-18)
    assert loop.settled(-20e-12 + bumps)
    assert loop.trend(-20e-12 + 0.15e-12 * k + bumps) == pytest.approx(1.5e-12)
    assert loop.trend(-20e-12 - 0.15e-12 * k + bumps) == pytest.approx(-1.5e-12)
    assert not loop.settled(-20e-12 + 0.15e-12 * k + bumps)


def test_trend_needs_two_blocks():
    with pytest.raises(measure.MeasureError):
        loop.trend(np.zeros(15))


def test_settled_refuses_garbled_errors():
    with pytest.raises(measure.MeasureError):
        loop.settled([0.0] * 20 + [np.nan])


def test_stop_cycles_end_at_the_cap():
    assert loop.stop_cycles(60, 95, 10) == [60, 70, 80, 90, 95]
    assert loop.stop_cycles(60, 60, 10) == [60]
    with pytest.raises(ValueError):
        loop.stop_cycles(70, 60, 10)


# BAND

def test_band_count_is_floored():
    assert loop.band_count(800e6, 100e6) == 64
    assert loop.band_count(799.9e6, 100e6) == 63
    assert loop.band_count(800e6, 50e6) == 128
    assert loop.band_count(1410.6e6, 100e6) == 112
    with pytest.raises(measure.MeasureError):
        loop.band_count(0.0, 100e6)


def test_band_rule_from_counts():
    counts = {0: loop.band_count(1410.6e6, 100e6), 1: loop.band_count(860.4e6, 100e6),
              2: loop.band_count(577.9e6, 100e6)}
    assert loop.pick_band(counts) == 1


# HOLD VOLTAGE

def test_hold_voltage_read():
    assert loop.parse_hold("Doing analysis\nhold_voltage = 0.78584\nNote: done\n", 1.8) == 0.78584


@pytest.mark.parametrize("text", [
    "",
    "hold_voltage = 0.78\nhold_voltage = 0.79\n",
    "hold_voltage = nan.x\n",
    "hold_voltage = 2.5\n",
    "hold_voltage = -0.1\n",
])
def test_hold_voltage_refuses_missing_garbled_or_out_of_range(text):
    with pytest.raises(measure.MeasureError):
        loop.parse_hold(text, 1.8)


# NGSPICE OUTPUT

def test_pause_at_a_breakpoint_is_not_a_failure():
    lines = ["2 : condition met: stop  when time > 3.125e-08\n",
             "doAnalyses: Too many iterations without convergence\n", "\n",
             "run simulation interrupted\n"]
    assert not loop.failed(lines)
    assert not loop.failed(["3 : condition met: stop  when time > 4e-08\n",
                            "doAnalyses: pause requested\n", "simulation interrupted\n"])


@pytest.mark.parametrize("lines", [
    ["doAnalyses: Too many iterations without convergence\n"],
    ["doAnalyses: TRAN:  Timestep too small; time = 1e-08\n", "tran simulation(s) aborted\n"],
    ["Error: no such vector v(clk_out)\n"],
    ["2 : condition met: stop  when time > 3e-08\n", "doAnalyses: pause requested\n",
     "doAnalyses: TRAN:  Timestep too small\n"],
])
def test_errors_still_fail(lines):
    assert loop.failed(lines)


# RUNS BY COUNT

class FakeSession:
    """Stands in for an ngspice session on a clock of fixed frequency."""

    name = "fake"

    def __init__(self, frequency):
        self.frequency = frequency
        self.stopped_at = 0.0
        self.stops = []

    def advance(self, stop):
        self.stops.append(stop)
        self.stopped_at = stop

    def read(self, probes):
        time = np.linspace(0, self.stopped_at, int(self.stopped_at * self.frequency * 50) + 2)
        return {"time": time, probes[0]: 0.9 - 0.9 * np.cos(2 * np.pi * self.frequency * time)}


def test_ring_edges_sized_by_the_guess():
    session = FakeSession(800e6)
    edges = loop.ring_edges(session, "v(clk_out)", 0.9, 0.0, 24, 800e6)
    assert len(session.stops) == 1
    assert len(edges) >= 25


def test_ring_edges_resume_for_a_slow_ring():
    session = FakeSession(300e6)
    edges = loop.ring_edges(session, "v(clk_out)", 0.9, 0.0, 24, 800e6)
    assert len(session.stops) > 1
    assert session.stops == sorted(session.stops)
    assert len(edges) >= 25
    assert (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(300e6, rel=1e-3)


def test_ring_edges_fail_on_a_stopped_ring():
    session = FakeSession(1e3)
    with pytest.raises(loop.SimulationError):
        loop.ring_edges(session, "v(clk_out)", 0.9, 0.0, 24, 800e6)


def test_start_state_at_the_first_reference_edge():
    time = np.linspace(0, 20e-9, 201)
    wave = {"time": time, "v(vctrl)": 0.8 + 1e6 * time, f"v({loop.FILTER_ZERO})": 0.81 - 1e6 * time}
    vctrl, vzero = loop.start_state(wave, np.array([10e-9, 20e-9]))
    assert vctrl == pytest.approx(0.81)
    assert vzero == pytest.approx(0.80)
