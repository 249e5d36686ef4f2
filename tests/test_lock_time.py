import re
import subprocess
import sys
from pathlib import Path

import pytest

from bench.model import lock_time_figures, parse_lock_times
from bench.spice import SimulationError
from tests.logic.lock_time import REFERENCE_HZ, reference_hz

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "loop_tt.json"


def lock_time(*arguments):
    return subprocess.run([sys.executable, "-m", "tests.logic.lock_time", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# REFERENCE ARGUMENT

def test_reference_in_mhz():
    assert reference_hz("62") == pytest.approx(62e6)
    assert reference_hz("58.5") == pytest.approx(58.5e6)


def test_reference_defaults_to_50_mhz():
    assert REFERENCE_HZ == 50e6


@pytest.mark.parametrize("text", ["6O", "", "-60", "0", "nan", "inf"])
def test_garbled_reference_fails(text):
    with pytest.raises(ValueError):
        reference_hz(text)


def test_garbled_reference_stops_the_command():
    result = lock_time(CASE, "sixty")
    assert result.returncode != 0
    assert "lock_time_us" not in result.stdout


def test_missing_parameters_stop_the_command(tmp_path):
    result = lock_time(tmp_path / "absent.json", 60)
    assert result.returncode != 0
    assert "lock_time_us" not in result.stdout


# ONE RUN IN ICARUS

def test_lock_time_is_counted_in_periods_of_the_named_reference():
    result = lock_time(CASE, 100)
    assert result.returncode == 0, result.stderr
    cycles = int(re.search(r"band \d, (\d+) reference cycles at 100 MHz", result.stderr).group(1))
    microseconds = float(re.search(r"(?m)^lock_time_us = (\S+)$", result.stdout).group(1))
    assert microseconds == pytest.approx((cycles - 0.5) * 0.01, abs=1e-3)


def test_each_reference_named_gets_its_own_line_in_order():
    result = lock_time(CASE, 100, 50)
    assert result.returncode == 0, result.stderr
    times = [float(value) for value in re.findall(r"(?m)^lock_time_us = (\S+)$", result.stdout)]
    assert len(times) == 2 and times[0] < times[1]


# READY IN THE SWEEP

def test_each_reference_reports_ready_after_its_lock():
    result = lock_time(CASE, 100)
    assert result.returncode == 0, result.stderr
    cycles = int(re.search(r"ready: (\d+) reference cycles", result.stderr).group(1))
    locked = int(re.search(r"band \d, (\d+) reference cycles at 100 MHz", result.stderr).group(1))
    assert re.search(r"(?m)^lock_time_us = \S+\nready_time_us = \S+\nready_lag_cycles = \d+$", result.stdout)
    ready = float(re.search(r"(?m)^ready_time_us = (\S+)$", result.stdout).group(1))
    lag = int(re.search(r"(?m)^ready_lag_cycles = (\d+)$", result.stdout).group(1))
    assert ready == pytest.approx((cycles - 0.5) * 0.01, abs=1e-3)
    assert lag == cycles - locked


SWEEP = """lock_time_us = 14.290
ready_time_us = 19.130
ready_lag_cycles = 242
lock_time_us = 7.225
ready_time_us = 9.645
ready_lag_cycles = 242
"""
REFERENCES = [50e6, 100e6]


def test_sweep_known_answer():
    runs = parse_lock_times(SWEEP, 0, 2)
    assert runs == [{"lock_time_us": 14.29, "ready_time_us": 19.13, "ready_lag_cycles": 242},
                    {"lock_time_us": 7.225, "ready_time_us": 9.645, "ready_lag_cycles": 242}]
    figures, unlocked, unready = lock_time_figures(REFERENCES, runs)
    assert figures == {"lock_time_us": 14.29, "lock_time_worst_us": 14.29, "lock_time_worst_ref_mhz": 50,
                       "ready_time_us": 19.13, "ready_time_worst_us": 19.13, "ready_time_worst_ref_mhz": 50,
                       "ready_lag_max_cycles": 242}
    assert unlocked == [] and unready == []


@pytest.mark.parametrize("text", [
    SWEEP.replace("ready_time_us = 9.645\n", ""),
    SWEEP.replace("ready_lag_cycles = 242\nlock", "lock"),
    SWEEP.replace("lock_time_us = 7.225\n", ""),
    SWEEP.rsplit("lock_time_us", 1)[0],
    SWEEP.replace("ready_time_us = 19.130", "ready_time_us = 19,130"),
    SWEEP.replace("ready_time_us = 9.645", "ready_time_us = nan"),
    SWEEP.replace("ready_lag_cycles = 242\nlock", "ready_lag_cycles = 24.2\nlock"),
    SWEEP.replace("ready_lag_cycles = 242\nlock", "ready_lag_cycles = -3\nlock"),
    SWEEP.replace("ready_lag_cycles = 242\nlock", "ready_lag_cycles = \nlock"),
    SWEEP.replace("ready_time_us = 19.130\nready_lag_cycles = 242", "ready_lag_cycles = 242\nready_time_us = 19.130"),
    SWEEP + "ready_lag_cycles = 242\n",
    "",
], ids=["ready time missing", "lag missing", "lock line missing", "reference missing", "garbled time",
        "time not finite", "lag not whole", "lag negative", "lag empty", "lines swapped", "line left over", "nothing"])
def test_missing_or_garbled_sweep_fails(text):
    with pytest.raises(SimulationError):
        parse_lock_times(text, 0, 2)


def test_exit_status_must_agree_with_the_lines():
    with pytest.raises(SimulationError):
        parse_lock_times(SWEEP, 1, 2)
    missed = SWEEP.replace("ready_time_us = 9.645\nready_lag_cycles = 242", "no_ready = no ready in 512 cycles")
    with pytest.raises(SimulationError):
        parse_lock_times(missed, 0, 2)


def test_lock_without_ready_is_a_miss_without_a_worst():
    text = SWEEP.replace("ready_time_us = 9.645\nready_lag_cycles = 242",
                         "no_ready = no ready in 512 cycles after lock at 100 MHz")
    runs = parse_lock_times(text, 1, 2)
    assert runs[1] == {"lock_time_us": 7.225, "ready_time_us": None, "ready_lag_cycles": None}
    figures, unlocked, unready = lock_time_figures(REFERENCES, runs)
    assert unlocked == [] and unready == [100e6]
    assert figures["ready_time_us"] == 19.13 and figures["lock_time_worst_us"] == 14.29
    assert "ready_time_worst_us" not in figures and "ready_lag_max_cycles" not in figures


def test_no_lock_gives_neither_worst():
    text = "no_lock = cal_fail set at 50 MHz (band 3)\n" + SWEEP.split("ready_lag_cycles = 242\n", 1)[1]
    runs = parse_lock_times(text, 1, 2)
    figures, unlocked, unready = lock_time_figures(REFERENCES, runs)
    assert unlocked == [50e6] and unready == []
    assert figures == {}


# The worst ready time and the longest lag come from different references here.
FIRST = {"lock_time_us": 10.0, "ready_time_us": 14.0, "ready_lag_cycles": 200}
SECOND = {"lock_time_us": 12.0, "ready_time_us": 15.0, "ready_lag_cycles": 150}


@pytest.mark.parametrize("runs, worst_ref_mhz", [([FIRST, SECOND], 100), ([SECOND, FIRST], 50)])
def test_worst_is_picked_in_either_order(runs, worst_ref_mhz):
    figures, _, _ = lock_time_figures(REFERENCES, runs)
    assert figures["lock_time_worst_us"] == 12.0
    assert figures["ready_time_worst_us"] == 15.0
    assert figures["ready_time_worst_ref_mhz"] == worst_ref_mhz
    assert figures["lock_time_worst_ref_mhz"] == worst_ref_mhz
    assert figures["ready_lag_max_cycles"] == 200
    assert figures["ready_time_us"] == runs[0]["ready_time_us"]
