import numpy as np
import pytest

from bench import measure, pump

STEP = 5e-12


def pulse_current(charge, width=0.2e-9, start=21e-9, offset=0.0, first=+1):
    """A node that takes a charge at a pulse's start and gives it back at its end, on a leak."""
    time = np.arange(18e-9, 30e-9, STEP)
    current = np.full_like(time, offset)
    amplitude = charge / width
    current[(time >= start) & (time < start + width)] += first * amplitude
    current[(time >= start + 1e-9) & (time < start + 1e-9 + width)] -= first * amplitude
    return time, current


def write(path, time, up, down):
    lines = [" time inu ind"]
    lines += [f" {t:.12e} {u:.12e} {d:.12e}" for t, u, d in zip(time, up, down)]
    path.write_text("\n".join(lines) + "\n")


# ONE CYCLE

def test_charge_of_a_known_pulse():
    time, current = pulse_current(8e-15)
    assert pump.steering_charge(time, current) == pytest.approx(8e-15, rel=0.01)


def test_charge_scales_with_the_pulse():
    time, small = pulse_current(4e-15)
    _, large = pulse_current(8e-15)
    assert pump.steering_charge(time, large) == pytest.approx(2 * pump.steering_charge(time, small), rel=0.01)


def test_steady_leak_is_not_taken_as_charge():
    time, current = pulse_current(8e-15, offset=-80e-9)
    assert pump.steering_charge(time, current) == pytest.approx(8e-15, rel=0.02)


def test_kick_before_the_pulse_counts_from_its_trough():
    time, current = pulse_current(6e-15, start=21e-9)
    kick = (time >= 20.5e-9) & (time < 20.6e-9)
    current[kick] -= 10e-6
    current[(time >= 25e-9) & (time < 25.1e-9)] += 10e-6
    assert pump.steering_charge(time, current) == pytest.approx(7e-15, rel=0.02)


def test_window_outside_the_run_fails():
    time, current = pulse_current(8e-15)
    with pytest.raises(measure.MeasureError):
        pump.steering_charge(time, current, start=25e-9, stop=35e-9)


# FIGURES

def test_worst_difference_in_both_orders():
    assert pump.worst_difference({500: (7e-15, 6e-15), 900: (3e-15, 5.5e-15)}) == pytest.approx(2.5e-15)
    assert pump.worst_difference({500: (6e-15, 7e-15), 900: (5.5e-15, 3e-15)}) == pytest.approx(2.5e-15)


def test_no_charges_fails():
    with pytest.raises(measure.MeasureError):
        pump.worst_difference({})


def test_read_run_gives_up_and_down(tmp_path):
    time, up = pulse_current(8e-15)
    _, down = pulse_current(6e-15)
    write(pump.run_path(tmp_path, 900), time, up, down)
    nu, nd = pump.read_run(tmp_path, 900)
    assert nu == pytest.approx(8e-15, rel=0.01)
    assert nd == pytest.approx(6e-15, rel=0.01)


def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        pump.read_run(tmp_path, 900)


def test_garbled_run_fails(tmp_path):
    pump.run_path(tmp_path, 900).write_text(" time inu ind\n 1e-9 2e-6\n 2e-9 x 1\n")
    with pytest.raises(measure.MeasureError):
        pump.read_run(tmp_path, 900)


def test_main_fails_without_every_run(tmp_path, monkeypatch, capsys):
    time, up = pulse_current(8e-15)
    for millivolts in pump.CONTROL_MV[:-1]:
        write(pump.run_path(tmp_path, millivolts), time, up, up)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 1
    assert "1300 mV" in capsys.readouterr().err


def test_main_prints_the_worst_difference(tmp_path, monkeypatch, capsys):
    time, up = pulse_current(8e-15)
    _, down = pulse_current(7e-15)
    _, low = pulse_current(5e-15)
    for millivolts in pump.CONTROL_MV:
        write(pump.run_path(tmp_path, millivolts), time, up, low if millivolts == 1100 else down)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 0
    printed = capsys.readouterr().out
    assert "steering_charge_diff_fc = 3" in printed
    assert "charge_nd_fc_v110 = 5" in printed


def test_swing_either_way_gives_its_size():
    time, taking = pulse_current(8e-15, first=+1)
    _, giving = pulse_current(8e-15, first=-1)
    assert pump.steering_charge(time, giving) == pytest.approx(pump.steering_charge(time, taking), rel=0.01)
