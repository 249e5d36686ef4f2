import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "logic_harness"


class SimulationError(RuntimeError):
    pass


def work_folder(name):
    """$SIGNOFF_DIR under signoff, else a folder of build/."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / name if base else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("Icarus Verilog (iverilog, vvp) is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from error
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "logic" / "harness.sv"]
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"],
                     build_dir=folder / "sim_build", always=True)
    except Exception as error:
        raise SimulationError(f"Icarus could not build pll_ctrl: {error}") from error
    return runner


def run(runner, folder, module, environment=None):
    """Run a cocotb module and return the JSON lines its tests wrote."""
    results = folder / f"{module}.jsonl"
    summary = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    summary.unlink(missing_ok=True)
    extra = {"LOGIC_RESULTS": str(results)}
    extra.update(environment or {})

    # The runner hands this process's sys.path to the simulator's Python.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module=f"tests.logic.{module}", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(summary), extra_env=extra,
                    log_file=folder / f"{module}.log")
    except Exception as error:
        raise SimulationError(f"the {module} simulation did not run: {error} (log in {folder / module}.log)") from error
    if not results.exists() or not summary.exists():
        raise SimulationError(f"the {module} simulation did not finish (log in {folder / module}.log)")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
