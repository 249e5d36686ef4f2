import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

import model.noise
from bench import measure, plot_noise
from bench.noise_runs import measure_sources, print_jitter
from bench.parameters import interpolate, measure_parameters
from bench.spice import F_REF, FINISHED, ICP_CODE, ROOT, Corner, SimulationError, cpu_seconds, run_bench
from model.loop import Parameters, loop_figures, lock_point, ref_spur_rejection_db

REFERENCES_HZ = np.arange(50e6, 100e6 + 1, 1e6)
FIGURE_POINTS = 1000          # frequencies of each open loop; 4000 move no figure in its fifth digit


# LOCK POINTS

def at_vctrl(p, vctrl):
    """The parameters with the filter and replica pole taken at another lock voltage."""
    filters = {float(v): values for v, values in p.notes["filter_by_vctrl"].items()}
    poles = {float(v): pole for v, pole in p.notes["replica_pole_by_vctrl_hz"].items()}
    return replace(p, r_ohm=interpolate({v: f["r_ohm"] for v, f in filters.items()}, vctrl),
                   c1_farad=interpolate({v: f["c1_farad"] for v, f in filters.items()}, vctrl),
                   c2_farad=interpolate({v: f["c2_farad"] for v, f in filters.items()}, vctrl),
                   replica_pole_hz=interpolate(poles, vctrl))


# LOCK TIME
# pll_ctrl in Icarus against the model, at 20 evenly spaced references and on both sides of every
# band boundary, because the band search and the pull-in differ most there.

LOCK_TIME_STEPS = 20
BOUNDARY_STEP_HZ = 10e3


def lock_time_references(p):
    even = np.linspace(REFERENCES_HZ[0], REFERENCES_HZ[-1], LOCK_TIME_STEPS + 1)
    fine = np.arange(REFERENCES_HZ[0], REFERENCES_HZ[-1] + 1, BOUNDARY_STEP_HZ)
    bands = [lock_point(p, f_ref)[0] for f_ref in fine]
    sides = [f_ref for i in range(1, len(fine)) if bands[i] != bands[i - 1] for f_ref in fine[i - 1:i + 1]]
    return sorted({round(float(f_ref), -3) for f_ref in [*even, *sides]})


LOCK_LINE = re.compile(r"(?m)^(lock_time_us|ready_time_us|ready_lag_cycles|no_lock|no_ready) = (.+)$")


def parse_lock_times(text, returncode, count):
    """Lock time, ready time and lock-to-ready cycles of each reference from the lock time run's
    output, None where it missed. Any other shape of the output fails the run."""
    lines = LOCK_LINE.findall(text)
    runs, missed, i = [], False, 0

    def value(name, kind):
        nonlocal i
        if i >= len(lines) or lines[i][0] != name:
            found = f"{lines[i][0]} = {lines[i][1]}" if i < len(lines) else "the end"
            raise SimulationError(f"lock time run: {name} expected for reference {len(runs) + 1}, found {found}")
        try:
            number = kind(lines[i][1])
        except ValueError:
            number = None
        if number is None or not np.isfinite(number) or number < 0:
            raise SimulationError(f"lock time run: {name} = {lines[i][1]} is not a time or count")
        i += 1
        return number

    while i < len(lines):
        name, text_value = lines[i]
        if name == "no_lock":
            print(f"model: {text_value}", file=sys.stderr)
            runs.append({"lock_time_us": None, "ready_time_us": None, "ready_lag_cycles": None})
            missed, i = True, i + 1
            continue
        run = {"lock_time_us": value("lock_time_us", float), "ready_time_us": None, "ready_lag_cycles": None}
        if i < len(lines) and lines[i][0] == "no_ready":
            print(f"model: locked but {lines[i][1]}", file=sys.stderr)
            missed, i = True, i + 1
        else:
            run["ready_time_us"] = value("ready_time_us", float)
            run["ready_lag_cycles"] = value("ready_lag_cycles", int)
        runs.append(run)

    if len(runs) != count:
        raise SimulationError(f"lock time run: {len(runs)} references reported, {count} asked")
    if returncode != int(missed):
        raise SimulationError(f"lock time run: exit status {returncode} with "
                              f"{'a miss' if missed else 'no miss'} reported")
    return runs


def lock_times_us(path, references_hz):
    """Lock time, ready time and lock-to-ready cycles at each reference."""
    arguments = [f"{f_ref / 1e6:.6g}" for f_ref in references_hz]
    result = subprocess.run([sys.executable, "-m", "tests.logic.lock_time", str(path), *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    try:
        return parse_lock_times(result.stdout, result.returncode, len(references_hz))
    except SimulationError as error:
        raise SimulationError(f"{error}: {result.stderr.strip() or result.stdout.strip()}") from None


def lock_time_figures(references_hz, runs):
    """Figures of the lock time sweep, the references that did not lock and those that locked
    without reaching ready. A worst is taken only where every reference has its value."""
    unlocked = [f_ref for f_ref, run in zip(references_hz, runs) if run["lock_time_us"] is None]
    unready = [f_ref for f_ref, run in zip(references_hz, runs)
               if run["lock_time_us"] is not None and run["ready_time_us"] is None]
    figures = {}
    if runs[0]["lock_time_us"] is not None:
        figures["lock_time_us"] = runs[0]["lock_time_us"]
    if not unlocked:
        worst = max(range(len(runs)), key=lambda i: runs[i]["lock_time_us"])
        figures["lock_time_worst_us"] = runs[worst]["lock_time_us"]
        figures["lock_time_worst_ref_mhz"] = references_hz[worst] / 1e6
    if runs[0]["ready_time_us"] is not None:
        figures["ready_time_us"] = runs[0]["ready_time_us"]
    if not unlocked and not unready:
        worst = max(range(len(runs)), key=lambda i: runs[i]["ready_time_us"])
        figures["ready_time_worst_us"] = runs[worst]["ready_time_us"]
        figures["ready_time_worst_ref_mhz"] = references_hz[worst] / 1e6
        figures["ready_lag_max_cycles"] = max(run["ready_lag_cycles"] for run in runs)
    return figures, unlocked, unready


def write_lock_times(path, references_hz, runs):
    names = ["lock_time_us", "ready_time_us", "ready_lag_cycles"]
    lines = ["f_ref_hz," + ",".join(names)]
    for f_ref, run in zip(references_hz, runs):
        values = ["" if run[name] is None else f"{run[name]:.3f}" if name.endswith("_us") else str(run[name])
                  for name in names]
        lines.append(f"{f_ref:.6g}," + ",".join(values))
    Path(path).write_text("\n".join(lines) + "\n")


# EVERY REFERENCE

def sweep_references(p, references_hz):
    """Loop figures at the lock point of every reference, each with the filter and replica pole at
    its own lock voltage, and the references that no band reaches."""
    rows, unreachable = [], []
    for f_ref in references_hz:
        band, vctrl = lock_point(p, f_ref)
        if vctrl is None:
            unreachable.append((float(f_ref), band))
            continue
        figures = loop_figures(at_vctrl(p, vctrl), f_ref, band, vctrl, ICP_CODE, FIGURE_POINTS)
        rows.append({"f_ref_hz": float(f_ref), "band": band, "vctrl": vctrl, **figures})
    return rows, unreachable


def worst_rows(rows):
    if not rows:
        raise measure.MeasureError("no reference has a lock point")
    return (min(rows, key=lambda row: row["bandwidth_hz"]),
            max(rows, key=lambda row: row["bandwidth_hz"] / row["f_ref_hz"]),
            min(rows, key=lambda row: row["phase_margin_deg"]))


def write_sweep(path, rows):
    names = ["f_ref_hz", "band", "vctrl", "bandwidth_hz", "phase_margin_deg", "crossover_hz", "gain_hz_per_v"]
    lines = [",".join(names)] + [",".join(f"{row[name]:.6g}" for name in names) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# MAIN

def main():
    corner = Corner(os.environ)
    p = measure_parameters(corner, REFERENCES_HZ)
    parameters = corner.folder / "model_parameters.json"
    p.save(parameters)

    rows, unreachable = sweep_references(p, REFERENCES_HZ)
    write_sweep(corner.folder / "model_sweep.csv", rows)
    low, high, margin = worst_rows(rows)
    measure.figure("bandwidth_min_mhz", low["bandwidth_hz"] / 1e6)
    measure.figure("bandwidth_min_ref_mhz", low["f_ref_hz"] / 1e6)
    measure.figure("bandwidth_ratio_max", high["bandwidth_hz"] / high["f_ref_hz"])
    measure.figure("bandwidth_ratio_max_ref_mhz", high["f_ref_hz"] / 1e6)
    measure.figure("phase_margin_min_deg", margin["phase_margin_deg"])
    measure.figure("phase_margin_min_ref_mhz", margin["f_ref_hz"] / 1e6)

    band, vctrl = lock_point(p, F_REF)
    if vctrl is not None:
        measure.figure("ref_spur_rejection_db", ref_spur_rejection_db(p, F_REF, band, vctrl, ICP_CODE))

    references = lock_time_references(p)
    corner.progress(f"lock time against pll_ctrl at {len(references)} references")
    runs = lock_times_us(parameters, references)
    write_lock_times(corner.folder / "lock_times.csv", references, runs)
    figures, unlocked, unready = lock_time_figures(references, runs)
    for name, value in figures.items():
        measure.figure(name, value)

    # JITTER
    # The specification's jitter row reads this bench, so the noise runs of the noise bench are
    # repeated here at the lock point of the band rule.
    if vctrl is None:
        raise SimulationError(f"no band reaches {8 * F_REF / 1e6:.0f} MHz at the corner")
    corner.progress(f"noise runs at band {band}, vctrl {vctrl:.4f} V")
    sources = measure_sources(corner, band, vctrl)
    result = model.noise.jitter(at_vctrl(p, vctrl), F_REF, band, vctrl, sources, icp_code=ICP_CODE)
    print_jitter(result)
    plot_noise.plot(corner.folder / "phase_noise.png", result,
                    plot_noise.title(p, sources, band, vctrl, "the block runs of the model bench"))
    p.notes["cpu_s"]["noise"] = sum(sources["cpu_s"].values())

    for name, seconds in p.notes["cpu_s"].items():
        measure.figure(f"{name}_cpu_s", seconds)
    measure.figure("total_cpu_min", cpu_seconds() / 60)

    if unlocked:
        raise SimulationError(f"pll_ctrl did not lock at {len(unlocked)} references: "
                              + ", ".join(f"{f_ref / 1e6:g} MHz" for f_ref in unlocked))
    if unready:
        raise SimulationError(f"pll_ctrl locked but did not reach ready at {len(unready)} references: "
                              + ", ".join(f"{f_ref / 1e6:g} MHz" for f_ref in unready))
    if unreachable:
        for f_ref, band in unreachable:
            print(f"model: no band reaches {8 * f_ref / 1e6:.0f} MHz for a {f_ref / 1e6:.0f} MHz reference "
                  f"(the rule keeps band {band})", file=sys.stderr)
        raise SimulationError(f"{len(unreachable)} references out of reach")
    corner.progress(FINISHED)


# CASE FILES

def write_case(run_file, case_file):
    """Copy the parameters of a model run into a case file of the logic bench, naming its maker."""
    p = Parameters.load(run_file)
    p = replace(p, source=(f"generated by make model-params: bench/parameters.py measure_parameters at {p.corner}, "
                           "block runs of the schematics and of the charge pump's extraction; regenerate, never edit"))
    p.notes.pop("cpu_s", None)
    Path(case_file).parent.mkdir(parents=True, exist_ok=True)
    p.save(case_file)


def command():
    if sys.argv[1:2] == ["case"] and len(sys.argv) == 4:
        write_case(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 1:
        main()
    else:
        print("usage: python3 -m bench.model [case RUN_PARAMETERS CASE_FILE]", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    run_bench("model", command, ValueError)
