import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import measure

DECK = Path(__file__).with_name("pump.sp")
CONTROL_MV = (500, 700, 900, 1100, 1300)
WORST_PERIOD = 20e-9        # 50 MHz, the lowest reference and the worst for every leak
WINDOW_LEAD = 1e-9          # a cycle's window opens this long before the cycle
WIDTH_TOLERANCE = 3e-12     # a train's pulse may differ this much from the null's on-time
EDGE_SLACK = 1e-12          # a run may stop this short of its window
POINT_FIELDS = ("mv", "vdd", "period", "null_s", "gain_a", "idle_a", "filter_a", "up_a", "down_a",
                "on_up_s", "on_down_s")
FIGURES_FILE = "pump_figures.json"
LEVELS_FILE = "pump_levels.txt"
LEVEL_FIELDS = ("mv", "nu_step_v", "nd_step_v")
WINDOWS_FILE = "pump_windows.txt"
WINDOW_FIELDS = ("on_gu_s", "on_gsu_s", "on_gd_s", "on_gsd_s")


# NETLIST FOR OTHER BENCHES

def netlist(path=DECK):
    """The pump deck's circuit, everything between its title line and its control section."""
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[1:number]) + "\n"
    raise measure.MeasureError(f"{path}: no control section")


# POINTS OF THE DECK

@dataclass
class Point:
    millivolts: int
    vdd: float
    period: float
    null: float         # s, feedback less reference at 100 MHz, filter current included
    gain: float         # A, charge per cycle per second of skew at the null
    idle: float         # A out of the pump's out port, pump idle
    leak: float         # A out of the filter's vctrl port, its own current
    up: float           # A out of the pump, up on
    down: float         # A out of the pump, down on (negative)
    on_up: float        # s, width of up at the null
    on_down: float


def read_points(path):
    """The DC currents, null, gain and on-times that the deck wrote at each control voltage."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(field.lower() for field in lines[0]) != POINT_FIELDS:
        raise measure.MeasureError(f"{path}: the first line must name {' '.join(POINT_FIELDS)}")
    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(POINT_FIELDS):
            raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(POINT_FIELDS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise measure.MeasureError(f"{path}:{number}: a value is not finite")
        millivolts = int(round(values[0]))
        if millivolts in points:
            raise measure.MeasureError(f"{path}:{number}: {millivolts} mV twice")
        points[millivolts] = Point(millivolts, *values[1:])
    missing = [millivolts for millivolts in CONTROL_MV if millivolts not in points]
    if missing:
        raise measure.MeasureError(f"{path}: no point at {', '.join(str(m) for m in missing)} mV")
    for point in points.values():
        if not (point.gain > 0 and point.up > 0 and point.down < 0 and point.on_up > 0 and point.on_down > 0):
            raise measure.MeasureError(f"{path}: the point at {point.millivolts} mV needs a positive gain, "
                                       "up current and on-times, and a negative down current")
    return points


# CHARGE LOST PER PULSE

def window(time, start, stop):
    time = np.asarray(time, dtype=float)
    if time[0] > start + EDGE_SLACK or time[-1] < stop - EDGE_SLACK:
        raise measure.MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    return (time >= start) & (time <= stop)


def window_charge(time, current, start, stop):
    """Integral of a current from start to stop, the ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = window(time, start, stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t))


def pulse_width(time, voltage, level, start, stop):
    """Width at level of the one high pulse inside a window."""
    inside = window(time, start, stop)
    t, v = np.asarray(time, dtype=float)[inside], np.asarray(voltage, dtype=float)[inside]
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise measure.MeasureError(f"{len(rises)} rising and {len(falls)} falling edges between "
                                   f"{start:g} and {stop:g} s, expected one pulse")
    return float(falls[0] - rises[0])


def charge_lost(dc_current, on_time, charge, idle, period):
    """Charge that one pulse fails to deliver: the DC current over the on-time, less what reached
    the output above the idle current over the cycle. Positive is lost for either sign of pulse."""
    return abs(dc_current) * on_time - math.copysign(1.0, dc_current) * (charge - idle * period)


def train_path(folder, millivolts):
    return Path(folder) / f"pump_{millivolts}mv.txt"


def read_train(folder, point):
    """Charges lost by the up pulse of cycle 1 and the down pulse of cycle 3 of the trains."""
    wave = measure.read_wrdata(train_path(folder, point.millivolts), ["i(vsense)", "v(cp_up)", "v(cp_dn)"])
    time, current = wave["time"], wave["i(vsense)"]
    lost = []
    for cycle, voltage, dc_current, on_time in ((1, wave["v(cp_up)"], point.up, point.on_up),
                                               (3, wave["v(cp_dn)"], point.down, point.on_down)):
        start = cycle * point.period - WINDOW_LEAD
        stop = start + point.period
        width = pulse_width(time, voltage, point.vdd / 2, start, stop)
        if abs(width - on_time) > WIDTH_TOLERANCE:
            raise measure.MeasureError(f"{point.millivolts} mV: a train pulse of {width * 1e12:.1f} ps against "
                                       f"{on_time * 1e12:.1f} ps at the null")
        charge = window_charge(time, current, start, stop)
        lost.append(charge_lost(dc_current, width, charge, point.idle, point.period))
    return tuple(lost)


# PRICING AT THE WORST REFERENCE

def null_at_period(point, period=WORST_PERIOD):
    """The null at a longer cycle: the pump's idle current and the filter's own current act for the
    extra time, and the pump's gain at the null answers them. A current that raises vctrl makes the
    feedback late."""
    return point.null + (point.idle + point.leak) * (period - point.period) / point.gain


def gain_ratio(point):
    return point.gain / ((point.up - point.down) / 2)


# WORST OVER THE CONTROL VOLTAGES

def largest(values):
    """Largest magnitude of a set of figures, keyed by control voltage."""
    if not values:
        raise measure.MeasureError("no values to pick from")
    return max(abs(value) for value in values.values())


def smallest(values):
    if not values:
        raise measure.MeasureError("no values to pick from")
    return min(values.values())


# FIGURES

def figures(points, losses):
    result = {}
    for millivolts, point in sorted(points.items()):
        tag = f"v{millivolts // 10:03d}"
        lost_up, lost_down = losses[millivolts]
        result[f"null_ps_{tag}"] = point.null * 1e12
        result[f"null50_ps_{tag}"] = null_at_period(point) * 1e12
        result[f"gain_ua_{tag}"] = point.gain * 1e6
        result[f"up_current_ua_{tag}"] = point.up * 1e6
        result[f"down_current_ua_{tag}"] = -point.down * 1e6
        result[f"idle_current_na_{tag}"] = point.idle * 1e9
        result[f"filter_leak_na_{tag}"] = point.leak * 1e9
        result[f"on_up_ps_{tag}"] = point.on_up * 1e12
        result[f"on_down_ps_{tag}"] = point.on_down * 1e12
        result[f"charge_lost_up_fc_{tag}"] = lost_up * 1e15
        result[f"charge_lost_down_fc_{tag}"] = lost_down * 1e15

    result["static_phase_error_ps"] = largest({m: null_at_period(p) for m, p in points.items()}) * 1e12
    result["pump_gain_ua"] = smallest({m: p.gain for m, p in points.items()}) * 1e6
    result["gain_ratio_min"] = smallest({m: gain_ratio(p) for m, p in points.items()})
    differences = {m: up - down for m, (up, down) in losses.items()}
    result["steering_charge_diff_fc"] = largest(differences) * 1e15
    result["steering_term_ps"] = largest({m: differences[m] / points[m].gain for m in points}) * 1e12
    result["idle_term_ps"] = largest({m: p.idle * WORST_PERIOD / p.gain for m, p in points.items()}) * 1e12
    result["filter_term_ps"] = largest({m: p.leak * WORST_PERIOD / p.gain for m, p in points.items()}) * 1e12
    return result


# STEERING LEVELS AND SWITCH WINDOWS

def read_table(path, fields):
    """Rows of numbers under a header line that names fields."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(field.lower() for field in lines[0]) != fields:
        raise measure.MeasureError(f"{path}: the first line must name {' '.join(fields)}")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number") from None
        if len(values) != len(fields) or not all(math.isfinite(value) for value in values):
            raise measure.MeasureError(f"{path}:{number}: expected {len(fields)} finite numbers")
        rows.append(values)
    return rows


def read_levels(path):
    """Idle less active level of nu and nd (V) at each control voltage, from the null runs."""
    levels = {int(round(mv)): (nu, nd) for mv, nu, nd in read_table(path, LEVEL_FIELDS)}
    missing = [millivolts for millivolts in CONTROL_MV if millivolts not in levels]
    if missing:
        raise measure.MeasureError(f"{path}: no levels at {', '.join(str(m) for m in missing)} mV")
    return levels


def read_windows(path):
    """On-times (s) of gu, gsu, gd and gsd at zero skew."""
    rows = read_table(path, WINDOW_FIELDS)
    if len(rows) != 1 or not all(value > 0 for value in rows[0]):
        raise measure.MeasureError(f"{path}: expected one row of positive on-times")
    return dict(zip(WINDOW_FIELDS, rows[0]))


def window_figures(levels, windows):
    result = {}
    for millivolts, (nu, nd) in sorted(levels.items()):
        tag = f"v{millivolts // 10:03d}"
        result[f"nu_step_mv_{tag}"] = nu * 1e3
        result[f"nd_step_mv_{tag}"] = nd * 1e3
    for name, value in windows.items():
        result[name.replace("_s", "_ps")] = value * 1e12
    result["window_diff_ps"] = max(abs(windows["on_gu_s"] - windows["on_gd_s"]),
                                   abs(windows["on_gsu_s"] - windows["on_gsd_s"])) * 1e12
    return result


def measure_folder(folder):
    folder = Path(folder)
    if (folder / "pump_failed.txt").exists():
        raise measure.MeasureError("the deck reported a failed measure or null search")
    points = read_points(folder / "pump_points.txt")
    losses = {millivolts: read_train(folder, point) for millivolts, point in points.items()}
    result = figures(points, losses)
    result.update(window_figures(read_levels(folder / LEVELS_FILE), read_windows(folder / WINDOWS_FILE)))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        result = measure_folder(folder)
        for name, value in result.items():
            measure.figure(name, value)
    except measure.MeasureError as error:
        print(f"pump bench: {error}", file=sys.stderr)
        return 1
    (Path(folder) / FIGURES_FILE).write_text(json.dumps(result, indent=1) + "\n")
    return 0


# RENAMED DEVICES
# An extracted netlist keeps net names and renumbers devices, so a bench that measures at ports
# and named nets gives the same figures on a copy whose every device has another name.

DEVICE_LINE = re.compile(r"^([a-z])\w*(\s.*)$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
FIGURE_LOGS = ("run.log", "post.log", "command.log")
MACHINE_FIGURE = re.compile(r"cpu", re.IGNORECASE)


def rename_devices(text):
    """A subcircuit file with every device instance renamed to its type letter and a count."""
    lines = []
    count = 0
    inside = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".subckt"):
            inside = True
        elif word.startswith(".ends"):
            inside = False
        elif inside and (match := DEVICE_LINE.match(line)):
            count += 1
            line = f"{match.group(1)}{count}{match.group(2)}"
        lines.append(line)
    if count == 0:
        raise measure.MeasureError("no device to rename")
    return "\n".join(lines) + "\n"


def write_renamed(cells, folder, config=Path("signoff/pll.toml"), cell_folder=Path("cells")):
    """Copies of every cell, the named ones with renamed devices, and a configuration that reads them."""
    folder = Path(folder)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    for path in sorted(Path(cell_folder).glob("*.spice")):
        text = path.read_text()
        if path.stem in cells:
            text = rename_devices(text)
        (folder / "cells" / path.name).write_text(text)
    unknown = [cell for cell in cells if not (Path(cell_folder) / f"{cell}.spice").is_file()]
    if unknown:
        raise measure.MeasureError(f"no cell {', '.join(unknown)}")
    schematic = 'schematic = "cells/{cell}.spice"'
    text = Path(config).read_text()
    if schematic not in text:
        raise measure.MeasureError(f"{config}: no line {schematic}")
    (folder / "pll.toml").write_text(text.replace(schematic, f'schematic = "{folder / "cells"}/{{cell}}.spice"'))


def read_logged_figures(folder):
    """Every "name = number" line that the benches under a folder printed, keyed by the run's folder.

    A deck prints its figures in run.log and its post script's in post.log, and a command bench
    prints them in command.log. CPU times measure the machine, not the circuit, so they are left
    out. A command bench whose progress log does not end at "finished" did not finish, and fails.
    """
    folder = Path(folder)
    found = {}
    for path in sorted(folder.rglob("*.log")):
        where = path.parent.relative_to(folder).as_posix()
        if path.name == "progress.log":
            lines = path.read_text(errors="replace").split()
            if not lines or lines[-1] != "finished":
                raise measure.MeasureError(f"{path}: the bench did not finish")
        if path.name not in FIGURE_LOGS:
            continue
        for line in path.read_text(errors="replace").splitlines():
            if (match := FIGURE_LINE.match(line)) and not MACHINE_FIGURE.search(match.group(1)):
                try:
                    found[f"{where}/{match.group(1)}"] = float(match.group(2))
                except ValueError:
                    continue
    if not found:
        raise measure.MeasureError(f"{folder}: no figures logged")
    return found


def bench_of(name):
    return name.split("/")[0]


def agree(first, second, relative=1e-3, absolute=1e-2):
    return abs(first - second) <= relative * max(abs(first), abs(second)) + absolute


def compare(schematic_folder, renamed_folder, benches=()):
    """Figures of the same benches run on the schematic and on the renamed copies, side by side.
    Every bench named must have printed figures on both sides."""
    schematic = read_logged_figures(schematic_folder)
    renamed = read_logged_figures(renamed_folder)
    for side, found in (("schematic", schematic), ("renamed", renamed)):
        silent = [bench for bench in benches if bench not in {bench_of(name) for name in found}]
        if silent:
            raise measure.MeasureError(f"no figures of {', '.join(silent)} on the {side} side")
    names = sorted(set(schematic) | set(renamed))
    differ = 0
    width = max(len(name) for name in names)
    print(f"{'figure':{width}s} {'schematic':>14s} {'renamed':>14s}")
    for name in names:
        first, second = schematic.get(name), renamed.get(name)
        same = first is not None and second is not None and agree(first, second)
        differ += not same
        print(f"{name:{width}s} {first if first is not None else '-':>14} {second if second is not None else '-':>14}"
              f"{'' if same else '  differs'}")
    print(f"{len(names) - differ} of {len(names)} figures agree")
    return differ == 0


# NULL AGAINST THE STEERING LEVELS

def sample_figures(folder):
    """Each mismatch sample's figures under a pump run folder, keyed by corner and sample number."""
    found = {}
    for path in sorted(Path(folder).glob("*_sample_*/" + FIGURES_FILE)):
        corner, _, number = path.parent.name.rpartition("_sample_")
        found[(corner, int(number))] = json.loads(path.read_text())
    if not found:
        raise measure.MeasureError(f"{folder}: no sample folders with {FIGURES_FILE}")
    return found


def regress(figures):
    """Least-squares fit of each point's null (ps) on its nu and nd idle-less-active levels (mV) over
    the samples of one corner: null = a + b nu + c nd. Returns a, b, c, the share of the nulls'
    variance that the fit explains, and the residuals' largest magnitude."""
    rows, nulls = [], []
    for result in figures:
        for millivolts in CONTROL_MV:
            tag = f"v{millivolts // 10:03d}"
            rows.append([1.0, result[f"nu_step_mv_{tag}"], result[f"nd_step_mv_{tag}"]])
            nulls.append(result[f"null_ps_{tag}"])
    a = np.array(rows)
    y = np.array(nulls)
    if len(y) < 4:
        raise measure.MeasureError(f"{len(y)} points, need at least 4 for the fit")
    coefficients, *_ = np.linalg.lstsq(a, y, rcond=None)
    residual = y - a @ coefficients
    spread = float(np.sum((y - y.mean()) ** 2))
    explained = 1.0 - float(np.sum(residual ** 2)) / spread if spread > 0 else 0.0
    return (*(float(c) for c in coefficients), explained, float(np.max(np.abs(residual))))


def print_regression(folder):
    found = sample_figures(folder)
    for corner in sorted({corner for corner, _ in found}):
        figures = [result for (name, _), result in sorted(found.items()) if name == corner]
        a, b, c, explained, worst = regress(figures)
        print(f"{corner}: {len(figures)} samples, null = {a:.1f} ps + {b:.3f} ps/mV x nu + {c:.3f} ps/mV x nd, "
              f"explains {explained * 100:.0f} % of the variance, largest residual {worst:.1f} ps")


def command_line():
    parser = argparse.ArgumentParser(description="pump bench post script and its renamed-device check")
    commands = parser.add_subparsers(dest="command", required=True)
    rename = commands.add_parser("rename", help="write cells with renamed devices and a configuration")
    rename.add_argument("folder", type=Path)
    rename.add_argument("cells", nargs="+")
    check = commands.add_parser("compare", help="compare the figures of two runs of the same benches")
    check.add_argument("schematic", type=Path)
    check.add_argument("renamed", type=Path)
    check.add_argument("benches", nargs="*", help="benches that must have printed figures on both sides")
    levels = commands.add_parser("regress", help="fit each sample's nulls on its steering levels, by corner")
    levels.add_argument("folder", type=Path, help="the pump bench's run folder, holding CORNER_sample_N folders")
    arguments = parser.parse_args()
    try:
        if arguments.command == "regress":
            print_regression(arguments.folder)
            return 0
        if arguments.command == "rename":
            write_renamed(arguments.cells, arguments.folder)
            return 0
        return 0 if compare(arguments.schematic, arguments.renamed, arguments.benches) else 1
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line() if len(sys.argv) > 1 else main())
