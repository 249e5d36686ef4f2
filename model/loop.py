import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent

# OPERATING POINT
F_OUT = 800e6
F_REF = 100e6
VHOLD = 0.8
PHASE_STEP = 500e-12
REF_EDGE = 100e-12
ICP_CODE = 1                 # 40 uA
DUTY_CODE = 32               # untrimmed
CMP_DIVIDE = 8               # comparator clock is the reference over 8

# RUN LENGTHS, BY COUNT
BANDS = 8
RING_NS = 40
RING_SETTLE_NS = 15
SEARCH_RUNS = 4
FREE_RUN_NS = 30
FIRST_EDGE_NS = 2            # earliest first feedback edge that the reference can lead
LOCK_REF_CYCLES = 60
JUDGED_CYCLES = 10
MAX_STEP_PS = 20

LEAVES = ("bias", "pfd", "charge_pump", "loop_filter", "replica_bias", "delay_cell", "d2s",
          "dcc", "duty_detector", "comparator", "tspc_div2", "retimer")
LEVELS = ("ring", "divider", "pll_core")

# Nets preset before the first step: vctrl and the filter's inner node, and a kick for the ring.
# Every divider stage starts high, so fb_clk first rises on the eighth ring cycle and not at once.
FILTER_NODES = ("vctrl", "xcore.xfilter.zero")
RING_KICK = ("xcore.o1p", "xcore.o1n")
DIVIDER_HIGH = ("xcore.xdivider.half", "xcore.xdivider.quarter", "fb_clk")
DIVIDER_STATE_LOW = ("xcore.xdivider.xhalf.state", "xcore.xdivider.xquarter.state", "xcore.xdivider.xeighth.state")
# The PFD's evaluated nodes float at DC, so they are preset to the idle state (up and dn low).
PFD_IDLE_HIGH = ("xcore.xpfd.bu", "xcore.xpfd.bd")
PFD_IDLE_LOW = ("xcore.xpfd.ad",)


class SimulationError(RuntimeError):
    pass


# CORNER

class Corner:
    def __init__(self, environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.behavioural = [name for name in environ.get("LOOP_BEHAVIOURAL", "").split(",") if name]
        unknown = set(self.behavioural) - set(LEAVES) - set(LEVELS)
        if unknown:
            raise SimulationError(f"no behavioural stand-in named {', '.join(sorted(unknown))}")
        self.netlist = self.folder / "loop_cells.spice"
        self.netlist.write_text(strip_subcircuits(Path(environ["SIGNOFF_NETLIST"]).read_text(),
                                                  self.behavioural))
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    def behavioural_ic(self, ring):
        # The stand-in ring integrates its phase on a capacitor, which has no DC solution unless held.
        return f" v({ring}.phase)=0" if "ring" in self.behavioural else ""

    def preset_states(self, vdd):
        high, low = [], []
        if "divider" not in self.behavioural:
            high += DIVIDER_HIGH
            low += DIVIDER_STATE_LOW
        if "pfd" not in self.behavioural:
            high += PFD_IDLE_HIGH
            low += PFD_IDLE_LOW
        return "".join(f" v({node})={vdd}" for node in high) + "".join(f" v({node})=0" for node in low)

    def includes(self, levels):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for name in self.behavioural:
            if name in LEAVES:
                lines.append(f".include {ROOT / 'bench' / 'behavioural' / (name + '.spice')}")
        for name in levels:
            folder = ROOT / "bench" / "behavioural" if name in self.behavioural else ROOT / "cells"
            lines.append(f".include {folder / (name + '.spice')}")
        return "\n".join(lines)


def strip_subcircuits(text, names):
    for name in names:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
    return text


def run_ngspice(corner, name, deck):
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=corner.folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = re.search(r"(?im)^\s*(error|simulation interrupted|doAnalyses:|tran simulation\(s\) aborted)", text)
    if result.returncode != 0 or failed:
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def code_sources(prefix, value, bits, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit}_in 0 {vdd if value >> bit & 1 else 0}" for bit in range(bits))


def kit_buffer(name, net_in, net_out, supply):
    return f"x{name} {net_in} 0 0 {supply} {supply} {net_out} sky130_fd_sc_hd__buf_2"


# RING AT THE CORNER

def ring_deck(corner, band, vctrl, data):
    vdd = corner.vdd
    lines = [
        "* ring at the corner for the loop",
        corner.includes(["ring"]),
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl}",
        "vpd pd_in 0 0",
        kit_buffer("bpd", "pd_in", "pd", "vdd"),
        code_sources("band", band, 3, vdd),
    ]
    lines += [kit_buffer(f"bband{bit}", f"band{bit}_in", f"band{bit}", "vdd") for bit in range(3)]
    lines += [
        "xring vdd 0 pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n ring",
        *[f"xd2s{stage} vdd 0 o{stage}p o{stage}n clk{stage} d2s" for stage in range(1, 5)],
        *[f"cload{stage} clk{stage} 0 10f" for stage in range(1, 5)],
        f".ic v(o1p)={vdd} v(o1n)={vctrl}" + corner.behavioural_ic("xring"),
        ".option method=trap",
        f".tran 5p {RING_NS}n 0 {MAX_STEP_PS}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(clk1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def ring_frequency(corner, band, vctrl, tag):
    data = f"ring_{tag}.txt"
    cpu = run_ngspice(corner, f"ring_{tag}", ring_deck(corner, band, vctrl, data))
    wave = measure.read_wrdata(corner.folder / data, ["v(clk1)"])
    return measure.frequency(wave["time"], wave["v(clk1)"], corner.vdd / 2, after=RING_SETTLE_NS * 1e-9), cpu


def pick_band(corner):
    cpu = 0.0
    at_vhold = {}
    for band in range(BANDS):
        at_vhold[band], used = ring_frequency(corner, band, VHOLD, f"band{band}")
        cpu += used
    band = min(at_vhold, key=lambda code: abs(np.log(at_vhold[code] / F_OUT)))
    return band, at_vhold, cpu


def vctrl_for(corner, band, f_vhold):
    # Secant on log frequency, which is close to linear in vctrl over a band.
    points = [(VHOLD, f_vhold)]
    _, cpu = None, 0.0
    f_next, used = ring_frequency(corner, band, VHOLD + 0.1, "search0")
    cpu += used
    points.append((VHOLD + 0.1, f_next))
    for run in range(1, SEARCH_RUNS):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        slope = (np.log(f2) - np.log(f1)) / (v2 - v1)
        if slope >= 0:
            raise SimulationError(f"band {band}: frequency does not fall as vctrl rises")
        vctrl = float(np.clip(v2 + (np.log(F_OUT) - np.log(f2)) / slope, 0.3, 1.5))
        f_new, used = ring_frequency(corner, band, vctrl, f"search{run}")
        cpu += used
        points.append((vctrl, f_new))
        if abs(f_new / F_OUT - 1) < 2e-3:
            break
    vctrl, f_found = points[-1]
    slope = (np.log(points[-1][1]) - np.log(points[-2][1])) / (points[-1][0] - points[-2][0])
    return vctrl, f_found, -slope, cpu


# WHOLE LOOP

def core_deck(corner, band, vctrl, ref_delay, stop, data, probes):
    vdd = corner.vdd
    period = 1 / F_REF
    cmp_period = period * CMP_DIVIDE
    lines = [
        "* whole loop on transistors",
        corner.includes(["ring", "divider", "pll_core"]),
        f"vip vip 0 {vdd}",
        f"vdig vdig 0 {vdd}",

        # reference through a kit buffer with real edges
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay} {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE} {period})",
        "xbref ref_src 0 0 vdig vdig ref sky130_fd_sc_hd__buf_4",
        f"vtime time_src 0 pulse(0 {vdd} {REF_EDGE} {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE} {period})",
        "xbtime time_src 0 0 vdig vdig time_ref sky130_fd_sc_hd__buf_4",

        # codes and controls from the logic's side
        # Static controls share one low and one high kit buffer, to keep the run short.
        f"vlow low_in 0 0",
        f"vhigh high_in 0 {vdd}",
        kit_buffer("blow", "low_in", "logic_low", "vdig"),
        kit_buffer("bhigh", "high_in", "logic_high", "vdig"),
        f"vcmp cmp_in 0 pulse(0 {vdd} {period} {REF_EDGE} {REF_EDGE} {cmp_period / 2 - REF_EDGE} {cmp_period})",
        kit_buffer("bcmp", "cmp_in", "cmp_clk", "vdig"),
    ]
    controls = {"pd": 0, "hold": 0, "cmp_swap": 0}
    controls.update({f"band{bit}": band >> bit & 1 for bit in range(3)})
    controls.update({f"icp{bit}": ICP_CODE >> bit & 1 for bit in range(2)})
    controls.update({f"code{bit}": DUTY_CODE >> bit & 1 for bit in range(6)})
    lines += [f"r{net} {'logic_high' if level else 'logic_low'} {net} 1" for net, level in controls.items()]
    lines += [
        "xcore vip 0 pd ref hold band2 band1 band0 icp1 icp0 code5 code4 code3 code2 code1 code0",
        "+ cmp_clk cmp_swap clk_out clk90_out fb_clk fb_quad duty_high vctrl pll_core",

        # output loads
        "xload_main clk_out 0 0 vdig vdig load_main sky130_fd_sc_hd__clkbuf_16",
        "xload_tap clk90_out 0 0 vdig vdig load_tap sky130_fd_sc_hd__clkbuf_16",
        "cwire_main clk_out 0 50f",
        "cwire_tap clk90_out 0 50f",

        ".ic " + " ".join(f"v({node})={vctrl}" for node in FILTER_NODES)
        + f" v({RING_KICK[0]})={vdd} v({RING_KICK[1]})={vctrl}" + corner.preset_states(vdd)
        + corner.behavioural_ic("xcore.xring"),
        ".option method=trap",
        f".tran 5p {stop} 0 {MAX_STEP_PS}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def free_run(corner, band, vctrl, tag):
    # The reference stays low. The first feedback edge sets the PFD and the pump then drives vctrl,
    # so the ring's frequency is read before that edge only.
    stop = FREE_RUN_NS * 1e-9
    data = f"free_{tag}.txt"
    deck = core_deck(corner, band, vctrl, 2 * stop, stop, data, ["v(fb_clk)", "v(clk_out)", "v(time_src)",
                                                                 "v(time_ref)"])
    cpu = run_ngspice(corner, f"free_{tag}", deck)
    wave = measure.read_wrdata(corner.folder / data, ["v(fb_clk)", "v(clk_out)", "v(time_src)", "v(time_ref)"])
    half = corner.vdd / 2
    fb_edges = measure.crossings(wave["time"], wave["v(fb_clk)"], half, "rise")
    if len(fb_edges) < 1:
        raise SimulationError(f"free run {tag}: no feedback edge in {FREE_RUN_NS} ns")
    if fb_edges[0] < FIRST_EDGE_NS * 1e-9:
        raise SimulationError(f"free run {tag}: first feedback edge at {fb_edges[0]:.3g} s, before the reference can lead it")
    before = wave["time"] <= fb_edges[0]
    f_out = measure.frequency(wave["time"][before], wave["v(clk_out)"][before], half, after=RING_SETTLE_NS * 1e-9 / 5)
    source = measure.crossings(wave["time"], wave["v(time_src)"], half, "rise")
    buffered = measure.crossings(wave["time"], wave["v(time_ref)"], half, "rise")
    if len(source) < 1 or len(buffered) < 1:
        raise SimulationError("no edge through the reference buffer")
    return fb_edges[0], f_out, buffered[0] - source[0], cpu


def closed_loop(corner, band, vctrl, ref_delay, tag):
    stop = ref_delay + (LOCK_REF_CYCLES + 0.5) / F_REF
    data = f"loop_{tag}.txt"
    deck = core_deck(corner, band, vctrl, ref_delay, stop, data, ["v(ref)", "v(fb_clk)", "v(vctrl)", "i(vip)"])
    cpu = run_ngspice(corner, f"loop_{tag}", deck)
    wave = measure.read_wrdata(corner.folder / data, ["v(ref)", "v(fb_clk)", "v(vctrl)", "i(vip)"])
    return wave, cpu


def lock_figures(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    reference = measure.crossings(time, wave["v(ref)"], half, "rise")
    feedback = measure.crossings(time, wave["v(fb_clk)"], half, "rise")
    errors = measure.edge_errors(reference, feedback)
    if len(reference) < LOCK_REF_CYCLES:
        raise SimulationError(f"{len(reference)} reference edges, expected {LOCK_REF_CYCLES}")
    phase_error = measure.peak_error(errors, JUDGED_CYCLES)
    window = (time >= reference[-JUDGED_CYCLES - 1]) & (time <= reference[-1])
    current = -np.trapezoid(wave["i(vip)"][window], time[window]) / (time[window][-1] - time[window][0])
    return reference, errors, phase_error, current * vdd


def plot_lock(path, wave, reference, errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(wave["time"] * 1e6, wave["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(reference * 1e6, errors * 1e12, ".-", markersize=2, linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title("Lock after a 500 ps phase step, 800 MHz from 100 MHz")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    corner = Corner(os.environ)
    cpu = {}

    band, at_vhold, cpu["ring"] = pick_band(corner)
    for code, f_band in at_vhold.items():
        measure.figure(f"f_vhold_band{code}_mhz", f_band / 1e6)
    vctrl, f_ring, gain, cpu["search"] = vctrl_for(corner, band, at_vhold[band])

    # Correct for the loop's own loads with the ring's measured gain.
    cpu["free"] = 0.0
    for run in range(2):
        first_fb_edge, f_free, buffer_delay, used = free_run(corner, band, vctrl, f"run{run}")
        cpu["free"] += used
        if abs(f_free / F_OUT - 1) < 2e-3:
            break
        vctrl += np.log(f_free / F_OUT) / gain

    # Until the first reference edge the loop run repeats the free run, so its first feedback edge
    # comes at the same time and the reference leads it by the phase step.
    ref_delay = first_fb_edge - PHASE_STEP - buffer_delay

    wave, cpu["loop"] = closed_loop(corner, band, vctrl, ref_delay, "main")
    reference, errors, phase_error, power = lock_figures(wave, corner.vdd)
    plot_lock(corner.folder / "lock_transient.png", wave, reference, errors)

    measure.figure("band", band)
    measure.figure("vctrl_start_v", vctrl)
    measure.figure("f_free_mhz", f_free / 1e6)
    measure.figure("kf_per_v", gain)
    measure.figure("step_ps", errors[0] * 1e12)
    measure.figure("phase_error_ps", phase_error * 1e12)
    measure.figure("power_mw", power * 1e3)
    measure.figure("loop_cpu_min", cpu["loop"] / 60)
    measure.figure("total_cpu_min", sum(cpu.values()) / 60)
    (corner.folder / "loop_summary.json").write_text(json.dumps({
        "corner": corner.name, "band": band, "vctrl_start_v": vctrl, "phase_error_ps": phase_error * 1e12,
        "power_mw": power * 1e3, "cpu_s": cpu, "behavioural": corner.behavioural,
    }, indent=1))

    if corner.behavioural:
        raise SimulationError(f"behavioural stand-ins in use ({', '.join(corner.behavioural)}): "
                              "a debugging run, not a transistor result")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
