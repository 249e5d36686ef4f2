import json
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import cocotb

from model.loop import Parameters
from tests.logic import simulate
from tests.logic.bench import CAL_FAIL, DUTY_FAIL, Bench
from tests.logic.plant import DutyPlant, LoopPlant

ROOT = Path(__file__).resolve().parents[2]
DUTY_FIXTURE = ROOT / "tests" / "fixtures" / "duty_tt.json"

REFERENCE_HZ = 50e6        # unless the command names another
LIMIT_CYCLES = 4000        # the search, both bands of a bracket with their time-outs, and margin
READY_CYCLES = 512         # lock to ready, the duty search's 240 cycles and margin


@cocotb.test()
async def lock_time(dut):
    parameters = Parameters.load(os.environ["LOGIC_PARAMETERS"])
    reference_hz = float(os.environ["LOGIC_REFERENCE_HZ"])
    duty = DutyPlant(json.loads(DUTY_FIXTURE.read_text())["duty_pct"], reference_hz)
    bench = Bench(dut, reference_hz, LoopPlant(parameters, reference_hz), duty=duty)
    await bench.reset()
    await bench.run(LIMIT_CYCLES, until=lambda out: out.lock or out.status & CAL_FAIL)
    locked = bench.cycle
    result = {"lock": bool(bench.out.lock), "cal_fail": bool(bench.out.status & CAL_FAIL),
              "band": bench.out.band, "cycles": locked,
              "lock_time_us": bench.lock_time(locked) * 1e6, "ready": False}

    # Lock is not taken again without CTRL.relock, so a lock dropped here ends the run.
    if result["lock"]:
        await bench.run(READY_CYCLES, until=lambda out: out.ready or not out.lock or out.status & CAL_FAIL)
        out = bench.out
        result.update(ready=bool(out.ready), cal_fail=bool(out.status & CAL_FAIL), lock_dropped=not out.lock,
                      ready_cycles=bench.cycle, ready_time_us=bench.lock_time(bench.cycle) * 1e6,
                      lag_cycles=bench.cycle - locked, code=out.code, duty_fail=bool(out.status & DUTY_FAIL))
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps(result) + "\n")


def reference_hz(argument):
    """A reference in Hz from an argument in MHz."""
    try:
        value = float(argument) * 1e6
    except ValueError:
        raise ValueError(f"reference {argument!r} is not a number of MHz") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"reference {argument!r} MHz is not a positive frequency")
    return value


def ready_lines(result, reference):
    """The lines that follow a lock: the ready time and the cycles from lock to ready, or why ready
    did not follow."""
    if result["ready"]:
        return [f"ready_time_us = {result['ready_time_us']:.3f}", f"ready_lag_cycles = {result['lag_cycles']}"]
    if result["cal_fail"]:
        reason = "cal_fail set"
    elif result["lock_dropped"]:
        reason = f"lock dropped at cycle {result['ready_cycles']}"
    else:
        reason = f"no ready in {result['lag_cycles']} cycles after lock"
    return [f"no_ready = {reason} at {reference / 1e6:g} MHz"]


def main():
    """Lock and ready at each reference named, 50 MHz unless one is. Where it locks, the line
    `lock_time_us = T` is followed by `ready_time_us = T` and `ready_lag_cycles = N`, or by
    `no_ready = REASON`. Where it does not, one line `no_lock = REASON`."""
    if len(sys.argv) < 2:
        print("usage: python3 -m tests.logic.lock_time PARAMETERS_JSON [REFERENCE_MHZ ...]", file=sys.stderr)
        return 2
    try:
        references = [reference_hz(argument) for argument in sys.argv[2:]] or [REFERENCE_HZ]
        parameters = Path(sys.argv[1]).resolve()
        Parameters.load(parameters)
    except (ValueError, OSError) as error:
        print(f"lock time: {error}", file=sys.stderr)
        return 2

    # Runs of several corners may go side by side, so each has its own folder.
    base = simulate.work_folder("logic-lock-time")
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=base))
    missed = 0
    try:
        runner = simulate.build(folder)
        for reference in references:
            lines = simulate.run(runner, folder, "lock_time", {"LOGIC_PARAMETERS": str(parameters),
                                                                "LOGIC_REFERENCE_HZ": repr(reference)})
            if len(lines) != 1:
                raise simulate.SimulationError(f"the run at {reference / 1e6:g} MHz wrote {len(lines)} results, "
                                               "expected one")
            result = lines[0]
            if result["lock"]:
                print(f"lock time: band {result['band']}, {result['cycles']} reference cycles at "
                      f"{reference / 1e6:g} MHz", file=sys.stderr)
                print(f"lock_time_us = {result['lock_time_us']:.3f}")
                if result["ready"]:
                    print(f"ready: {result['ready_cycles']} reference cycles, duty code {result['code']}"
                          f"{' with duty_fail' if result['duty_fail'] else ''}", file=sys.stderr)
                else:
                    missed += 1
                for line in ready_lines(result, reference):
                    print(line)
            else:
                missed += 1
                reason = "cal_fail set" if result["cal_fail"] else f"no lock in {result['cycles']} cycles"
                print(f"no_lock = {reason} at {reference / 1e6:g} MHz (band {result['band']})")
    except simulate.SimulationError as error:
        print(f"lock time: {error}", file=sys.stderr)
        return 1
    shutil.rmtree(folder)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
