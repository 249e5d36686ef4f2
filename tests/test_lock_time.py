import re
import subprocess
import sys
from pathlib import Path

import pytest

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
