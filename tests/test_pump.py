import json
import re
from pathlib import Path

import numpy as np
import pytest

from bench import measure, pump

ROOT = Path(__file__).resolve().parents[1]
STEP = 1e-12
PERIOD = 10e-9
UP = 60e-6
DOWN = -58e-6
IDLE = 20e-9


def point(millivolts=900, null=5e-12, gain=40e-6, idle=IDLE, leak=-30e-9, up=UP, down=DOWN,
          on_up=350e-12, on_down=320e-12):
    return pump.Point(millivolts, 1.8, PERIOD, null, gain, idle, leak, up, down, on_up, on_down)


def pulse(time, start, width, level=1.8, edge=50e-12):
    """A trapezoid whose width at half its level is exactly width."""
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return level * (rise - fall)


def train(lost_up=8e-15, lost_down=9e-15, on_up=350e-12, on_down=320e-12, idle=IDLE):
    """Up pulses in cycles 0 and 1, down pulses in cycles 2 and 3, each delivering its DC current
    over its on-time less a charge that a dead start of the current withholds."""
    time = np.arange(0, 4 * PERIOD - 1e-9 + STEP / 2, STEP)
    current = np.full_like(time, idle)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for cycle in range(4):
        start = cycle * PERIOD + 1.3e-9
        dc, on, lost, voltage = (UP, on_up, lost_up, up) if cycle < 2 else (DOWN, on_down, lost_down, down)
        voltage += pulse(time, start, on)
        dead = lost / abs(dc)
        current[(time >= start + dead) & (time < start + on)] += dc
    return time, current, up, down


def write_train(folder, millivolts, time, current, up, down):
    lines = [" time i(vsense) v(cp_up) v(cp_dn)"]
    lines += [f" {t:.12e} {i:.12e} {u:.12e} {d:.12e}" for t, i, u, d in zip(time, current, up, down)]
    pump.train_path(folder, millivolts).write_text("\n".join(lines) + "\n")


def points_text(points):
    lines = [" ".join(pump.POINT_FIELDS)]
    for p in points:
        lines.append(f"{p.millivolts} {p.vdd} {p.period} {p.null} {p.gain} {p.idle} {p.leak} {p.up} {p.down} "
                     f"{p.on_up} {p.on_down}")
    return "\n".join(lines) + "\n"


def write_run(folder, nulls=None, lost=None, windows=None):
    nulls = nulls or {}
    lost = lost or {}
    points = [point(millivolts, null=nulls.get(millivolts, 5e-12)) for millivolts in pump.CONTROL_MV]
    (folder / "pump_points.txt").write_text(points_text(points))
    for p in points:
        write_train(folder, p.millivolts, *train(*lost.get(p.millivolts, (8e-15, 9e-15))))
    levels = [" ".join(pump.LEVEL_FIELDS)] + [f"{m} 0.012 0.010" for m in pump.CONTROL_MV]
    (folder / pump.LEVELS_FILE).write_text("\n".join(levels) + "\n")
    windows = windows or (400e-12, 410e-12, 397e-12, 412e-12)
    (folder / pump.WINDOWS_FILE).write_text(" ".join(pump.WINDOW_FIELDS) + "\n" + " ".join(map(str, windows)) + "\n")


# CHARGE LOST PER PULSE

def test_charge_lost_by_an_up_pulse():
    delivered = UP * 350e-12 - 8e-15
    assert pump.charge_lost(UP, 350e-12, delivered + IDLE * PERIOD, IDLE, PERIOD) == pytest.approx(8e-15)


def test_charge_lost_by_a_down_pulse_is_positive():
    delivered = DOWN * 320e-12 + 9e-15
    assert pump.charge_lost(DOWN, 320e-12, delivered + IDLE * PERIOD, IDLE, PERIOD) == pytest.approx(9e-15)


def test_charge_above_the_ideal_is_a_negative_loss():
    delivered = UP * 350e-12 + 2e-15
    assert pump.charge_lost(UP, 350e-12, delivered, 0.0, PERIOD) == pytest.approx(-2e-15)


def test_window_charge_of_a_known_pulse():
    time = np.arange(0, 10e-9, STEP)
    current = np.where((time >= 2e-9) & (time < 2.5e-9), 40e-6, 0.0)
    assert pump.window_charge(time, current, 1e-9, 9e-9) == pytest.approx(20e-15, rel=0.02)


def test_window_charge_interpolates_its_ends():
    time = np.array([0.0, 10e-9])
    current = np.array([1e-6, 1e-6])
    assert pump.window_charge(time, current, 2.5e-9, 7.5e-9) == pytest.approx(5e-15)


def test_window_outside_the_run_fails():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(measure.MeasureError):
        pump.window_charge(time, np.zeros_like(time), 5e-9, 15e-9)


def test_pulse_width_of_a_known_pulse():
    time = np.arange(0, 10e-9, 1e-12)
    assert pump.pulse_width(time, pulse(time, 2e-9, 347e-12), 0.9, 1e-9, 9e-9) == pytest.approx(347e-12, abs=1e-13)


@pytest.mark.parametrize("voltage", [lambda t: 1.8 - pulse(t, 2e-9, 300e-12),
                                     lambda t: pulse(t, 2e-9, 300e-12) + pulse(t, 5e-9, 300e-12),
                                     lambda t: 0 * t])
def test_pulse_width_needs_one_high_pulse(voltage):
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        pump.pulse_width(time, voltage(time), 0.9, 1e-9, 9e-9)


def test_read_train_gives_each_side(tmp_path):
    write_train(tmp_path, 900, *train(lost_up=8e-15, lost_down=3e-15))
    lost_up, lost_down = pump.read_train(tmp_path, point())
    assert lost_up == pytest.approx(8e-15, abs=0.05e-15)
    assert lost_down == pytest.approx(3e-15, abs=0.05e-15)


def test_read_train_refuses_pulses_unlike_the_null(tmp_path):
    write_train(tmp_path, 900, *train(on_up=340e-12))
    with pytest.raises(measure.MeasureError):
        pump.read_train(tmp_path, point())


def test_missing_train_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        pump.read_train(tmp_path, point())


def test_garbled_train_fails(tmp_path):
    pump.train_path(tmp_path, 900).write_text(" time i(vsense) v(cp_up) v(cp_dn)\n 0 1e-6 0\n 1e-9 x 0 0\n")
    with pytest.raises(measure.MeasureError):
        pump.read_train(tmp_path, point())


# PRICING AT THE WORST REFERENCE

def test_null_at_50_mhz_adds_the_currents_over_the_extra_cycle():
    # (20 nA - 60 nA) over 10 ns at 40 uA puts the feedback 10 ps earlier
    assert pump.null_at_period(point(null=5e-12, idle=20e-9, leak=-60e-9)) == pytest.approx(-5e-12)


def test_a_current_that_raises_vctrl_makes_the_feedback_late():
    assert pump.null_at_period(point(null=0.0, idle=40e-9, leak=0.0)) == pytest.approx(10e-12)


def test_null_at_its_own_period_is_unchanged():
    assert pump.null_at_period(point(null=7e-12), period=PERIOD) == pytest.approx(7e-12)


def test_gain_ratio_is_against_the_mean_dc_current():
    assert pump.gain_ratio(point(gain=47.2e-6, up=60e-6, down=-58e-6)) == pytest.approx(0.8)


# WORST OVER THE CONTROL VOLTAGES

def test_largest_in_both_orders():
    assert pump.largest({500: -30.0, 900: 12.0}) == pytest.approx(30.0)
    assert pump.largest({500: 12.0, 900: -30.0}) == pytest.approx(30.0)


def test_smallest_in_both_orders():
    assert pump.smallest({500: 0.8, 900: 0.9}) == pytest.approx(0.8)
    assert pump.smallest({500: 0.9, 900: 0.8}) == pytest.approx(0.8)


@pytest.mark.parametrize("pick", [pump.largest, pump.smallest])
def test_nothing_to_pick_fails(pick):
    with pytest.raises(measure.MeasureError):
        pick({})


def test_figures_pick_the_worst_point():
    points = {m: point(m, null=5e-12) for m in pump.CONTROL_MV}
    points[1100] = point(1100, null=-20e-12, gain=20e-6)
    losses = {m: (8e-15, 8e-15) for m in pump.CONTROL_MV}
    losses[700] = (6e-15, 9e-15)
    result = pump.figures(points, losses)
    assert result["static_phase_error_ps"] == pytest.approx(20 + 10e-9 * 10e-9 / 20e-6 * 1e12)
    assert result["steering_charge_diff_fc"] == pytest.approx(3.0)
    assert result["steering_term_ps"] == pytest.approx(3e-15 / 40e-6 * 1e12)
    assert result["idle_term_ps"] == pytest.approx(IDLE * 20e-9 / 20e-6 * 1e12)
    assert result["filter_term_ps"] == pytest.approx(30e-9 * 20e-9 / 20e-6 * 1e12)
    assert result["gain_ratio_min"] == pytest.approx(20e-6 / 59e-6)
    assert result["charge_lost_down_fc_v070"] == pytest.approx(9.0)


# POINTS OF THE DECK

def test_read_points_round_trip(tmp_path):
    path = tmp_path / "pump_points.txt"
    path.write_text(points_text([point(m, null=m * 1e-15) for m in pump.CONTROL_MV]))
    points = pump.read_points(path)
    assert points[1300].null == pytest.approx(1.3e-12)
    assert points[500].down == pytest.approx(DOWN)


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("null_s", "nul_s"),
    lambda text: text.replace("\n1300 ", "\n1300 x "),
    lambda text: text.replace("\n1300 ", "\n1300 nan "),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("\n1300 ", "\n1100 "),
    lambda text: text.replace(f" {DOWN} ", f" {-DOWN} "),
])
def test_garbled_points_fail(tmp_path, change):
    path = tmp_path / "pump_points.txt"
    path.write_text(change(points_text([point(m) for m in pump.CONTROL_MV])))
    with pytest.raises(measure.MeasureError):
        pump.read_points(path)


def test_missing_points_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        pump.read_points(tmp_path / "pump_points.txt")


# THE POST SCRIPT

def test_main_prints_and_keeps_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, nulls={700: -25e-12}, lost={1300: (7e-15, 9e-15)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 0
    printed = capsys.readouterr().out
    assert "steering_charge_diff_fc = 2\n" in printed or "steering_charge_diff_fc = 2.0" in printed
    assert "charge_lost_up_fc_v130 = 7" in printed
    kept = json.loads((tmp_path / pump.FIGURES_FILE).read_text())
    assert kept["static_phase_error_ps"] == pytest.approx(25 + 10e-9 * 10e-9 / 40e-6 * 1e12)


def test_main_fails_without_every_train(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    pump.train_path(tmp_path, 1300).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 1
    assert "pump_1300mv.txt" in capsys.readouterr().err


def test_windows_and_levels_are_printed(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, windows=(400e-12, 410e-12, 397e-12, 416e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 0
    kept = json.loads((tmp_path / pump.FIGURES_FILE).read_text())
    assert kept["window_diff_ps"] == pytest.approx(6.0)
    assert kept["on_gsd_ps"] == pytest.approx(416.0)
    assert kept["nu_step_mv_v090"] == pytest.approx(12.0)
    assert kept["nd_step_mv_v130"] == pytest.approx(10.0)


def test_main_fails_without_the_windows(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / pump.WINDOWS_FILE).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 1
    assert pump.WINDOWS_FILE in capsys.readouterr().err


def test_main_fails_when_the_deck_failed(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "pump_failed.txt").write_text("failed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 1


# NETLIST FOR OTHER BENCHES

def test_netlist_is_the_circuit_alone():
    text = pump.netlist()
    assert not text.lower().startswith("pump bench")
    assert ".control" not in text.lower() and ".endc" not in text.lower()
    assert re.search(r"^\.param vc=\S+ sb=\S+ sc=\S+", text, re.MULTILINE)
    assert "xcp vdd_cp 0 ib cp_up" in text


def test_netlist_without_a_control_section_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(measure.MeasureError):
        pump.netlist(deck)


# RENAMED DEVICES

CELL = """.subckt cell vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ nf=1 $ inverter
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* WIRE
cw_y y vss 1f
.ends cell
"""


def test_rename_keeps_nets_and_renames_every_device():
    text = pump.rename_devices(CELL)
    assert "x1 y a vdd vdd sky130_fd_pr__pfet_01v8" in text
    assert "x2 y a vss vss" in text
    assert "c3 y vss 1f" in text
    assert "+ nf=1 $ inverter" in text
    assert ".subckt cell vdd vss a y" in text
    assert not re.search(r"^(xp|xn|cw_y) ", text, re.MULTILINE)


def test_rename_of_a_file_without_devices_fails():
    with pytest.raises(measure.MeasureError):
        pump.rename_devices(".subckt empty a\n.ends empty\n")


def test_write_renamed_points_the_configuration_at_the_copies(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "cell.spice").write_text(CELL)
    (cells / "other.spice").write_text(CELL.replace("cell", "other"))
    config = tmp_path / "pll.toml"
    config.write_text('[library]\nschematic = "cells/{cell}.spice"\n')
    out = tmp_path / "renamed"
    pump.write_renamed(["cell"], out, config=config, cell_folder=cells)
    assert "x1 y a vdd" in (out / "cells" / "cell.spice").read_text()
    assert "xp y a vdd" in (out / "cells" / "other.spice").read_text()
    assert f'schematic = "{out / "cells"}/{{cell}}.spice"' in (out / "pll.toml").read_text()
    with pytest.raises(measure.MeasureError):
        pump.write_renamed(["nocell"], out, config=config, cell_folder=cells)


def test_compare_agrees_and_differs(tmp_path, capsys):
    for name, value in (("schematic", "12.5"), ("same", "12.5"), ("other", "13.5")):
        folder = tmp_path / name / "tt"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"null_ps_v050 = {value}\nsteering_term_ps = 3\n")
    assert pump.compare(tmp_path / "schematic", tmp_path / "same")
    assert not pump.compare(tmp_path / "schematic", tmp_path / "other")
    assert "differs" in capsys.readouterr().out


def test_compare_without_figures_fails(tmp_path):
    (tmp_path / "a").mkdir()
    with pytest.raises(measure.MeasureError):
        pump.compare(tmp_path / "a", tmp_path / "a")


def bench_runs(folder, model_figure="1.60082", cpu="500", progress="finished"):
    run = folder / "model" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"model parameters: hold preset\nbandwidth_min_mhz = {model_figure}\n"
                                     f"ring_cpu_s = {cpu}\ntotal_cpu_min = 9.7\n")
    (run / "progress.log").write_text(f"model parameters: hold preset\n{progress}\n")
    (run / "model_pump.log").write_text("tr1 = 1.1e-08\n")
    deck = folder / "pump" / "spec" / "pump" / "tt"
    deck.mkdir(parents=True)
    (deck / "post.log").write_text("bandwidth_min_mhz = 7\nnull_ps_v090 = -35.61\n")


def test_compare_reads_command_benches_apart_and_leaves_out_cpu_times(tmp_path):
    bench_runs(tmp_path / "schematic")
    bench_runs(tmp_path / "renamed", cpu="700")
    found = pump.read_logged_figures(tmp_path / "schematic")
    assert found == {"model/spec/model/tt/bandwidth_min_mhz": 1.60082,
                     "pump/spec/pump/tt/bandwidth_min_mhz": 7.0, "pump/spec/pump/tt/null_ps_v090": -35.61}
    assert pump.compare(tmp_path / "schematic", tmp_path / "renamed", ["pump", "model"])


def test_compare_finds_a_command_bench_that_differs(tmp_path, capsys):
    bench_runs(tmp_path / "schematic")
    bench_runs(tmp_path / "renamed", model_figure="1.7")
    assert not pump.compare(tmp_path / "schematic", tmp_path / "renamed", ["pump", "model"])
    assert "model/spec/model/tt/bandwidth_min_mhz" in capsys.readouterr().out


def test_compare_fails_on_an_unfinished_or_silent_bench(tmp_path):
    bench_runs(tmp_path / "schematic")
    bench_runs(tmp_path / "renamed", progress="noise runs at band 1")
    with pytest.raises(measure.MeasureError):
        pump.compare(tmp_path / "schematic", tmp_path / "renamed")
    bench_runs(tmp_path / "other")
    with pytest.raises(measure.MeasureError):
        pump.compare(tmp_path / "schematic", tmp_path / "other", ["pump", "model", "noise"])


# NO DEVICE PROBES OF THE PUMP OR FILTER
# An extracted netlist renumbers devices, so any @m probe of the pump or the filter would void
# every bench that reads it once the layout is in.

INSTANCE = re.compile(r"\b(x\w+)\b[^\n\"']*?\b(?:charge_pump|loop_filter)\b", re.IGNORECASE)
PROBE = re.compile(r"@m\.([\w.]+)", re.IGNORECASE)


def instances(texts):
    return {name.lower() for text in texts for name in INSTANCE.findall(text)}


def probes_through(text, names):
    return [probe for probe in PROBE.findall(text) if names & set(probe.lower().split("."))]


def test_probe_scan_finds_a_pump_device():
    deck = 'xpump vdd 0 ib up up_b dn dn_b icp1 icp0 hold out charge_pump\nlet i = @m.xpump.xm6.msky130_fd_pr__pfet_01v8[id]\n'
    assert probes_through(deck, instances([deck])) == ["xpump.xm6.msky130_fd_pr__pfet_01v8"]
    assert probes_through("let v = @m.xring.xm1[gm]\n", instances([deck])) == []


def test_no_bench_probes_a_device_of_the_pump_or_filter():
    files = sorted(path for path in (ROOT / "bench").rglob("*") if path.suffix in (".sp", ".py", ".spice"))
    texts = {path: path.read_text() for path in files}
    names = instances([*texts.values(), (ROOT / "cells" / "pll_core.spice").read_text()])
    assert {"xcp", "xlf", "xpump", "xfilter"} <= names
    offenders = [f"{path.relative_to(ROOT)}: @m.{probe}" for path, text in texts.items()
                 for probe in probes_through(text, names)]
    assert not offenders


# NULL AGAINST THE STEERING LEVELS

def test_regression_finds_the_slopes():
    figures = []
    for k in range(6):
        result = {}
        for index, millivolts in enumerate(pump.CONTROL_MV):
            tag = f"v{millivolts // 10:03d}"
            nu, nd = 40.0 + 3 * k + index, -20.0 + k * k - index
            result[f"nu_step_mv_{tag}"] = nu
            result[f"nd_step_mv_{tag}"] = nd
            result[f"null_ps_{tag}"] = 5.0 + 0.5 * nu - 0.25 * nd
        figures.append(result)
    a, b, c, explained, worst = pump.regress(figures)
    assert (a, b, c) == pytest.approx((5.0, 0.5, -0.25), abs=1e-6)
    assert explained == pytest.approx(1.0)
    assert worst < 1e-6


def test_regression_needs_sample_folders(tmp_path):
    with pytest.raises(measure.MeasureError):
        pump.sample_figures(tmp_path)
