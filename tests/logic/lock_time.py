import json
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

REFERENCE_HZ = 50e6
LIMIT_CYCLES = 4000        # the search, both bands of a bracket with their time-outs, and margin


@cocotb.test()
async def lock_time(dut):
    parameters = Parameters.load(os.environ["LOGIC_PARAMETERS"])
    bench = Bench(dut, REFERENCE_HZ, LoopPlant(parameters, REFERENCE_HZ))
    await bench.reset()
    await bench.run(LIMIT_CYCLES, until=lambda out: out.lock or out.status & CAL_FAIL)
    result = {"lock": bool(bench.out.lock), "cal_fail": bool(bench.out.status & CAL_FAIL),
              "band": bench.out.band, "cycles": bench.cycle,
              "lock_time_us": bench.lock_time(bench.cycle) * 1e6}
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps(result) + "\n")


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m tests.logic.lock_time PARAMETERS_JSON", file=sys.stderr)
        return 2
    parameters = Path(sys.argv[1]).resolve()
    Parameters.load(parameters)

    # Runs of several corners may go side by side, so each has its own folder.
    base = simulate.work_folder("logic-lock-time")
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=base))
    try:
        runner = simulate.build(folder)
        lines = simulate.run(runner, folder, "lock_time", {"LOGIC_PARAMETERS": str(parameters)})
    except simulate.SimulationError as error:
        print(f"lock time: {error}", file=sys.stderr)
        return 1
    if len(lines) != 1:
        print(f"lock time: the run wrote {len(lines)} results, expected one", file=sys.stderr)
        return 1
    result = lines[0]
    if not result["lock"]:
        reason = "cal_fail set" if result["cal_fail"] else f"no lock in {result['cycles']} cycles"
        print(f"lock time: {reason} at {REFERENCE_HZ / 1e6:.0f} MHz (band {result['band']})", file=sys.stderr)
        return 1
    print(f"lock time: band {result['band']}, {result['cycles']} reference cycles", file=sys.stderr)
    print(f"lock_time_us = {result['lock_time_us']:.3f}")
    shutil.rmtree(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
