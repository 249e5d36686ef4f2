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
from tests.logic.bench import CAL_FAIL, Bench
from tests.logic.plant import LoopPlant

REFERENCE_HZ = 50e6        # unless the command names another
LIMIT_CYCLES = 4000        # the search, both bands of a bracket with their time-outs, and margin


@cocotb.test()
async def lock_time(dut):
    parameters = Parameters.load(os.environ["LOGIC_PARAMETERS"])
    reference_hz = float(os.environ["LOGIC_REFERENCE_HZ"])
    bench = Bench(dut, reference_hz, LoopPlant(parameters, reference_hz))
    await bench.reset()
    await bench.run(LIMIT_CYCLES, until=lambda out: out.lock or out.status & CAL_FAIL)
    result = {"lock": bool(bench.out.lock), "cal_fail": bool(bench.out.status & CAL_FAIL),
              "band": bench.out.band, "cycles": bench.cycle,
              "lock_time_us": bench.lock_time(bench.cycle) * 1e6}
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


def main():
    """Lock time at each reference named, 50 MHz unless one is. One line a reference:
    `lock_time_us = T` where it locks, `no_lock = REASON` where it does not."""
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
