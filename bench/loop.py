import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench import measure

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
RING_SETTLE_CYCLES = 16      # the ring's period creeps while its amplitude settles
RING_COUNT_CYCLES = 8
BAND_STEP_MAX = 2.0          # largest frequency ratio between adjacent bands, for sizing a run
OPEN_NS = 60
OPEN_SETTLE_NS = 30
SEARCH_RUNS = 4
SEARCH_TOLERANCE = 1e-4
KF_GUESS = 2.0               # relative gain per volt, for the first step
FREE_RUN_NS = 15
FIRST_EDGE_NS = 2            # earliest first feedback edge that the reference can lead
LOCK_REF_CYCLES = 80
JUDGED_CYCLES = 10
MAX_STEP_PS = 20

LEAVES = ("bias", "pfd", "charge_pump", "loop_filter", "replica_bias", "delay_cell", "d2s",
          "dcc", "duty_detector", "comparator", "tspc_div2", "retimer")
LEVELS = ("ring", "divider", "pll_core")

# Nets preset before the first step: vctrl and the filter's inner node, and a kick for the ring.
# Every divider stage starts high, so fb_clk first rises on the eighth ring cycle and not at once.
FILTER_NODES = ("vctrl", "xcore.xfilter.zero")
OPEN_FILTER_NODES = ("xcore.vctrl_open", "xcore.xfilter_open.zero")
RING_KICK = ("xcore.o1p", "xcore.o1n")
DIVIDER_HIGH = ("xcore.xdivider.half", "xcore.xdivider.quarter", "fb_clk")
DIVIDER_STATE_LOW = ("xcore.xdivider.xhalf.state", "xcore.xdivider.xquarter.state", "xcore.xdivider.xeighth.state")
# The PFD's evaluated nodes float at DC, so they are preset to the idle state (up and dn low). fb_clk
# starts high on the PFD's ref side, whose precharge node must then start low.
PFD_IDLE_HIGH = ("xcore.xpfd.bu", "xcore.xpfd.bd")
PFD_IDLE_LOW = ("xcore.xpfd.au",)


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


def kit_buffer(name, net_in, net_out, supply):
    return f"x{name} {net_in} 0 0 {supply} {supply} {net_out} sky130_fd_sc_hd__buf_2"


# RING AT THE CORNER

def logic_levels(vdd, controls):
    # Static controls share one low and one high kit buffer, to keep the runs short.
    lines = [
        "vlow low_in 0 0",
        f"vhigh high_in 0 {vdd}",
        kit_buffer("blow", "low_in", "logic_low", "vdig"),
        kit_buffer("bhigh", "high_in", "logic_high", "vdig"),
    ]
    return lines + [f"r{net} {'logic_high' if level else 'logic_low'} {net} 1" for net, level in controls.items()]


def band_controls(band):
    return {f"band{bit}": band >> bit & 1 for bit in range(3)}


def ring_deck(corner, band, vctrl, stop, data):
    vdd = corner.vdd
    lines = [
        "* ring at the corner for the loop",
        corner.includes(["ring"]),
        f"vdd vdd 0 {vdd}",
        f"vdig vdig 0 {vdd}",
        f"vctrl vctrl 0 {vctrl}",
        *logic_levels(vdd, {"pd": 0, **band_controls(band)}),
        "xring vdd 0 pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n ring",
        *[f"xd2s{stage} vdd 0 o{stage}p o{stage}n clk{stage} d2s" for stage in range(1, 5)],
        *[f"cload{stage} clk{stage} 0 10f" for stage in range(1, 5)],
        f".ic v(o1p)={vdd} v(o1n)={vctrl}" + corner.behavioural_ic("xring"),
        ".option method=trap klu",
        f".tran 5p {stop} 0 {MAX_STEP_PS}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(clk1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def output_loads():
    return [
        "xload_main clk_out 0 0 vdig vdig load_main sky130_fd_sc_hd__clkbuf_16",
        "xload_tap clk90_out 0 0 vdig vdig load_tap sky130_fd_sc_hd__clkbuf_16",
        "cwire_main clk_out 0 50f",
        "cwire_tap clk90_out 0 50f",
    ]


def ring_frequency(corner, band, vctrl, f_guess, tag):
    # The run is sized by a count of the slowest period that the guess allows.
    stop = (RING_SETTLE_CYCLES + RING_COUNT_CYCLES + 1) / f_guess
    data = f"ring_{tag}.txt"
    cpu = run_ngspice(corner, f"ring_{tag}", ring_deck(corner, band, vctrl, stop, data))
    wave = measure.read_wrdata(corner.folder / data, ["v(clk1)"])
    edges = measure.crossings(wave["time"], wave["v(clk1)"], corner.vdd / 2, "rise")
    if len(edges) < RING_SETTLE_CYCLES + RING_COUNT_CYCLES + 1:
        raise SimulationError(f"ring {tag}: {len(edges)} rising edges in {stop:.3g} s, "
                              f"expected {RING_SETTLE_CYCLES + RING_COUNT_CYCLES + 1}")
    counted = edges[RING_SETTLE_CYCLES:]
    return (len(counted) - 1) / (counted[-1] - counted[0]), cpu


def pick_band(corner):
    # Bands run from the fastest down, and the scan stops at the first band below the target,
    # so only the two bands that bracket it are compared.
    cpu = 0.0
    at_vhold = {}
    f_guess = F_OUT
    for band in range(BANDS):
        at_vhold[band], used = ring_frequency(corner, band, VHOLD, f_guess, f"band{band}")
        cpu += used
        if at_vhold[band] < F_OUT:
            break
        f_guess = at_vhold[band] / BAND_STEP_MAX
    band = min(at_vhold, key=lambda code: abs(np.log(at_vhold[code] / F_OUT)))
    return band, at_vhold, cpu


def vctrl_for(corner, band, f_vhold):
    # The ring's simulated frequency moves by about 0.05 % with the time steps that the rest of the
    # circuit forces, which is more than the loop settles in its run. So vctrl is searched in the
    # whole loop itself, opened after the pump, by a secant on log frequency.
    cpu = 0.0
    slope = -KF_GUESS
    vctrl = VHOLD + (np.log(F_OUT) - np.log(f_vhold)) / slope
    points = []
    for run in range(SEARCH_RUNS):
        f_out, used = open_loop_frequency(corner, band, vctrl, f"open{run}")
        cpu += used
        points.append((vctrl, f_out))
        if abs(f_out / F_OUT - 1) < SEARCH_TOLERANCE:
            break
        if len(points) > 1:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            slope = (np.log(f2) - np.log(f1)) / (v2 - v1)
            if slope >= 0:
                raise SimulationError(f"band {band}: frequency does not fall as vctrl rises")
        vctrl = float(np.clip(vctrl + (np.log(F_OUT) - np.log(f_out)) / slope, 0.3, 1.5))
    else:
        raise SimulationError(f"band {band}: {SEARCH_RUNS} runs left the loop at {f_out / 1e6:.3f} MHz")
    return vctrl, f_out, -slope, cpu


# WHOLE LOOP

def open_core(folder):
    # pll_core with the pump driving a second loop filter, so the ring holds its preset vctrl while
    # every block runs as in the loop.
    text = (ROOT / "cells" / "pll_core.spice").read_text()
    text, renamed = re.subn(r"(?m)^\.subckt pll_core ", ".subckt pll_core_open ", text)
    text, ended = re.subn(r"(?m)^\.ends pll_core\b", ".ends pll_core_open", text)
    text, opened = re.subn(r"(?m)^(xpump .* hold) vctrl (charge_pump)$", r"\1 vctrl_open \2\n"
                           "xfilter_open vdd vss vctrl_open hold loop_filter", text)
    if (renamed, ended, opened) != (1, 1, 1):
        raise SimulationError("cells/pll_core.spice: cannot open the loop after the pump")
    path = folder / "pll_core_open.spice"
    path.write_text(text)
    return path



def core_deck(corner, band, vctrl, ref_delay, stop, data, probes, opened=False):
    vdd = corner.vdd
    period = 1 / F_REF
    cmp_period = period * CMP_DIVIDE
    core = "pll_core_open" if opened else "pll_core"
    presets = FILTER_NODES + (OPEN_FILTER_NODES if opened else ())
    lines = [
        "* whole loop on transistors" if not opened else "* whole loop opened after the pump",
        corner.includes(["ring", "divider", "pll_core"] if not opened else ["ring", "divider"]),
        f".include {open_core(corner.folder)}" if opened else "",
        f"vip vip 0 {vdd}",
        f"vdig vdig 0 {vdd}",

        # reference through a kit buffer with real edges
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay} {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE} {period})",
        "xbref ref_src 0 0 vdig vdig ref sky130_fd_sc_hd__buf_4",
        f"vtime time_src 0 pulse(0 {vdd} {REF_EDGE} {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE} {period})",
        "xbtime time_src 0 0 vdig vdig time_ref sky130_fd_sc_hd__buf_4",

        # codes and controls from the logic's side
        f"vcmp cmp_in 0 pulse(0 {vdd} {period} {REF_EDGE} {REF_EDGE} {cmp_period / 2 - REF_EDGE} {cmp_period})",
        kit_buffer("bcmp", "cmp_in", "cmp_clk", "vdig"),
    ]
    controls = {"pd": 0, "hold": 0, "cmp_swap": 0, **band_controls(band)}
    controls.update({f"icp{bit}": ICP_CODE >> bit & 1 for bit in range(2)})
    controls.update({f"code{bit}": DUTY_CODE >> bit & 1 for bit in range(6)})
    lines += logic_levels(vdd, controls)
    lines += [
        "xcore vip 0 pd ref hold band2 band1 band0 icp1 icp0 code5 code4 code3 code2 code1 code0",
        f"+ cmp_clk cmp_swap clk_out clk90_out fb_clk fb_quad duty_high vctrl {core}",

        *output_loads(),

        ".ic " + " ".join(f"v({node})={vctrl}" for node in presets)
        + f" v({RING_KICK[0]})={vdd} v({RING_KICK[1]})={vctrl}" + corner.preset_states(vdd)
        + corner.behavioural_ic("xcore.xring"),
        ".option method=trap klu",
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


def open_loop_frequency(corner, band, vctrl, tag):
    stop = OPEN_NS * 1e-9
    data = f"{tag}.txt"
    deck = core_deck(corner, band, vctrl, 1 / F_REF, stop, data, ["v(clk_out)"], opened=True)
    cpu = run_ngspice(corner, tag, deck)
    wave = measure.read_wrdata(corner.folder / data, ["v(clk_out)"])
    return measure.frequency(wave["time"], wave["v(clk_out)"], corner.vdd / 2, after=OPEN_SETTLE_NS * 1e-9), cpu


def free_run(corner, band, vctrl, tag):
    # The reference stays low until after the first feedback edge, which this run times.
    stop = FREE_RUN_NS * 1e-9
    data = f"free_{tag}.txt"
    probes = ["v(fb_clk)", "v(time_src)", "v(time_ref)"]
    cpu = run_ngspice(corner, f"free_{tag}", core_deck(corner, band, vctrl, 2 * stop, stop, data, probes))
    wave = measure.read_wrdata(corner.folder / data, probes)
    half = corner.vdd / 2
    fb_edges = measure.crossings(wave["time"], wave["v(fb_clk)"], half, "rise")
    if len(fb_edges) < 1:
        raise SimulationError(f"free run {tag}: no feedback edge in {FREE_RUN_NS} ns")
    if fb_edges[0] < FIRST_EDGE_NS * 1e-9:
        raise SimulationError(f"free run {tag}: first feedback edge at {fb_edges[0]:.3g} s, "
                              "before the reference can lead it")
    source = measure.crossings(wave["time"], wave["v(time_src)"], half, "rise")
    buffered = measure.crossings(wave["time"], wave["v(time_ref)"], half, "rise")
    if len(source) < 1 or len(buffered) < 1:
        raise SimulationError("no edge through the reference buffer")
    return fb_edges[0], buffered[0] - source[0], cpu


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
    drift = measure.drift(errors, JUDGED_CYCLES)
    window = (time >= reference[-JUDGED_CYCLES - 1]) & (time <= reference[-1])
    current = -np.trapezoid(wave["i(vip)"][window], time[window]) / (time[window][-1] - time[window][0])
    return reference, errors, phase_error, drift, current * vdd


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

    first_fb_edge, buffer_delay, cpu["free"] = free_run(corner, band, vctrl, "run")

    # Until the first reference edge the loop run repeats the free run, so its first feedback edge
    # comes at the same time and the reference leads it by the phase step.
    ref_delay = first_fb_edge - PHASE_STEP - buffer_delay

    wave, cpu["loop"] = closed_loop(corner, band, vctrl, ref_delay, "main")
    reference, errors, phase_error, drift, power = lock_figures(wave, corner.vdd)
    plot_lock(corner.folder / "lock_transient.png", wave, reference, errors)

    measure.figure("band", band)
    measure.figure("vctrl_start_v", vctrl)
    measure.figure("f_ring_mhz", f_ring / 1e6)
    measure.figure("kf_per_v", gain)
    measure.figure("step_ps", errors[0] * 1e12)
    measure.figure("phase_error_ps", phase_error * 1e12)
    measure.figure("final_error_ps", errors[-1] * 1e12)
    measure.figure("drift_ps", drift * 1e12)
    measure.figure("power_mw", power * 1e3)
    measure.figure("loop_cpu_min", cpu["loop"] / 60)
    measure.figure("total_cpu_min", sum(cpu.values()) / 60)
    (corner.folder / "loop_summary.json").write_text(json.dumps({
        "corner": corner.name, "band": band, "vctrl_start_v": vctrl, "phase_error_ps": phase_error * 1e12,
        "drift_ps": drift * 1e12,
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
