import json
import math
import os
import re
import resource
import subprocess

import numpy as np

from bench import measure
from bench.spice import (DIVIDE, F_OUT, F_REF, FAILURE, FINISHED, ICP_CODE, REF_EDGE, ROOT, Corner, SimulationError,
                         band_controls, deck, duty_controls, kit_buffer, logic_levels, output_loads, printed_value,
                         pump_controls, run_bench, run_ngspice, supplies)
from model.loop import COUNT_CYCLES, correction_sequence, curves, pick_band

# OPERATING POINT
PHASE_STEP = 500e-12
CMP_DIVIDE = 8               # comparator clock is the reference over 8

# RUN LENGTHS, BY COUNT
BANDS = 8
RING_SETTLE_CYCLES = 16      # the ring's period creeps while its amplitude settles
RING_COUNT_CYCLES = 8
BAND_STEP_MAX = 2.0          # largest frequency ratio between adjacent bands, for a first guess
# At ss_hot the ring still runs 0.04 % slow 30 to 60 ns after its kick, a frequency step the
# model would not see, so the search counts only after 64 periods.
OPEN_SETTLE_CYCLES = 64
OPEN_COUNT_CYCLES = 24
RUN_EXTENSIONS = 4           # times a run may be resumed when its ring runs slower than guessed
SEARCH_RUNS = 4
SEARCH_TOLERANCE = 1e-4
KF_GUESS = 2.0               # relative gain per volt, for the first step
FREE_RUN_CYCLES = DIVIDE + 4 # ring cycles; fb_clk first rises on the eighth
FIRST_EDGE_MIN = 2e-9        # earliest first feedback edge that the reference can lead
CHUNK_CYCLES = 10            # reference cycles between looks at the error
STEP_EDGE = 8                # reference edge that comes early, 80 ns after the ring's kick
MODEL_CYCLES = 50
MIN_CYCLES = STEP_EDGE + MODEL_CYCLES
MAX_CYCLES = 160
JUDGED_CYCLES = 10
SETTLED_DRIFT = 0.5e-12
SETTLED_LOOKS = 3
MAX_STEP_PS = 20

# Nets preset before the first step: vctrl and the filter's inner node, and a kick for the ring.
# Every divider stage starts high, so fb_clk first rises on the eighth ring cycle and not at once.
FILTER_INNER = "zero"        # the node between the filter's R and C1
FILTER_ZERO = f"xcore.xfilter.{FILTER_INNER}"
FILTER_NODES = ("vctrl", FILTER_ZERO)
OPEN_FILTER_NODES = ("xcore.vctrl_open", "xcore.xfilter_open.zero")
RING_KICK = ("xcore.o1p", "xcore.o1n")
DIVIDER_HIGH = ("xcore.xdivider.half", "xcore.xdivider.quarter", "fb_clk")
DIVIDER_STATE_LOW = ("xcore.xdivider.xhalf.state", "xcore.xdivider.xquarter.state", "xcore.xdivider.xeighth.state")
# The PFD's evaluated nodes float at DC, so they are preset to the idle state (up and dn low). fb_clk
# starts high on the PFD's ref side, whose precharge node must then start low.
PFD_IDLE_HIGH = ("xcore.xpfd.bu", "xcore.xpfd.bd")
PFD_IDLE_LOW = ("xcore.xpfd.au",)

# The reference is read where the PFD takes it, after the copy of the divider's output stage that
# squares it as fb_clk is squared (pll_core); the reference port leads that net by the copy's delay.
REF_PROBE = "v(xcore.ref_pfd)"
LOOP_PROBES = (REF_PROBE, "v(fb_clk)", "v(vctrl)", f"v({FILTER_ZERO})", "i(vip)")
EDGE_PROBES = (REF_PROBE, "v(fb_clk)")

# A paused transient prints these, and only these may pass as normal
PAUSE_LINES = re.compile(r"(?i)^\s*(doAnalyses: pause requested|(run )?simulation interrupted)\s*$")
BREAKPOINT = re.compile(r"condition met: stop\s+when time >")


# PRESETS

def behavioural_ic(corner, ring):
    # The stand-in ring integrates its phase on a capacitor, which has no DC solution unless held.
    return f" v({ring}.phase)=0" if "ring" in corner.behavioural else ""


def preset_states(corner, vdd):
    high, low = [], []
    if "divider" not in corner.behavioural:
        high += DIVIDER_HIGH
        low += DIVIDER_STATE_LOW
    if "pfd" not in corner.behavioural:
        high += PFD_IDLE_HIGH
        low += PFD_IDLE_LOW
    return "".join(f" v({node})={vdd}" for node in high) + "".join(f" v({node})=0" for node in low)


# PAUSED TRANSIENTS

class Session:
    """One ngspice in pipe mode, so that a transient can be paused, read and resumed from its own state."""

    def __init__(self, corner, name, deck):
        self.folder = corner.folder
        self.name = name
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.log = self.log_path.open("w")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.started = False
        self.stopped_at = 0.0
        self.markers = 0
        self.command("set noaskquit", "set wr_singlescale", "set wr_vecnames")

    def command(self, *lines):
        self.markers += 1
        marker = f"loop_bench_marker_{self.markers}"
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice has gone, see {self.log_path}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"{self.name}: ngspice ended early, see {self.log_path}")
        self.log.flush()
        if failed(output):
            raise SimulationError(f"{self.name}: ngspice failed, see {self.log_path}")
        return "".join(output)

    def advance(self, stop):
        """Run the transient on to time stop and pause there."""
        if stop <= self.stopped_at:
            raise SimulationError(f"{self.name}: asked to stop at {stop:g} s, already at {self.stopped_at:g} s")
        output = self.command(f"stop when time > {stop:.9e}", "resume" if self.started else "run")
        self.started = True
        self.stopped_at = stop

        # The met breakpoint stays armed and would stop the next step at once. It is deleted by
        # its number, because "delete all" also drops the deck's .save list.
        met = re.findall(r"(?m)^\s*(\d+)\s*: condition met: stop", output)
        if len(met) != 1:
            raise SimulationError(f"{self.name}: the run did not pause at {stop:g} s, see {self.log_path}")
        self.command(f"delete {met[0]}")

    def read(self, probes):
        data = f"{self.name}.txt"
        self.command(f"wrdata {data} {' '.join(probes)}")
        wave = measure.read_wrdata(self.folder / data, probes)
        # wrdata prints nine digits, so the last time can read a hair before the stop
        if wave["time"][-1] < self.stopped_at * (1 - 1e-7):
            raise SimulationError(f"{self.name}: the transient ended at {wave['time'][-1]:g} s, "
                                  f"before {self.stopped_at:g} s")
        return wave

    def close(self):
        """End ngspice and return its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        code = self.process.wait()
        self.log.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if code != 0:
            raise SimulationError(f"{self.name}: ngspice exited with {code}, see {self.log_path}")
        return (after.ru_utime + after.ru_stime) - (self.before.ru_utime + self.before.ru_stime)


def failed(lines):
    """True if ngspice's output holds an error, leaving out what a pause at a breakpoint prints."""
    # After the first pause of a run, ngspice 45 reports an iteration limit in place of the pause.
    # The run itself goes on unharmed (edges within 0.2 ps of an unbroken run), so the report that
    # follows a breakpoint is left out, and Session.read checks the time reached.
    kept, after_breakpoint = [], False
    for line in lines:
        if after_breakpoint and line.strip().startswith("doAnalyses:"):
            after_breakpoint = False
            continue
        after_breakpoint = after_breakpoint or bool(BREAKPOINT.search(line))
        if not PAUSE_LINES.match(line):
            kept.append(line)
    return bool(FAILURE.search("".join(kept)))


def ring_edges(session, probe, level, start, cycles, f_guess):
    """Rising edges of a ring clock to at least cycles + 1 of them, the run sized by a count of periods.

    The run goes on from where the session stopped. Where the ring runs slower than guessed, it
    resumes for the missing periods at the rate seen so far.
    """
    stop = start + (cycles + 1.5) / f_guess
    for _ in range(RUN_EXTENSIONS + 1):
        session.advance(stop)
        wave = session.read([probe])
        edges = measure.crossings(wave["time"], wave[probe], level, "rise")
        if len(edges) >= cycles + 1:
            return edges
        rate = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 3 else f_guess / BAND_STEP_MAX
        stop = session.stopped_at + (cycles + 1.5 - len(edges)) / rate
    raise SimulationError(f"{session.name}: {len(edges)} rising edges by {session.stopped_at:g} s, "
                          f"expected {cycles + 1}")


# HOLD VOLTAGE

def hold_deck(corner):
    body = [
        *supplies(corner.vdd),
        *logic_levels(corner.vdd, {"hold": 1}),
        "xfilter vdd 0 vctrl hold loop_filter",
        # Started from mid-supply, the operating point needs no gmin stepping.
        f".nodeset v(vctrl)={corner.vdd / 2} v(xfilter.{FILTER_INNER})={corner.vdd / 2}",
    ]
    return deck("* loop filter with hold asserted", corner, [], body,
                ["op", "let held = v(vctrl)", 'echo "hold_voltage = $&held"'])


def parse_hold(text, vdd):
    """The one hold voltage that the hold deck printed, checked to lie between the rails."""
    value = printed_value(text, "hold_voltage")
    if not 0 < value < vdd:
        raise measure.MeasureError(f"hold voltage {value:g} V lies outside the supply")
    return value


def hold_voltage(corner):
    cpu = run_ngspice(corner, "hold", hold_deck(corner))
    return parse_hold((corner.folder / "hold.log").read_text(errors="replace"), corner.vdd), cpu


# WHOLE LOOP DECKS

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


def stepped_reference(vdd, ref_delay, period, stop, step_edge, step):
    """Reference source whose edges from step_edge on come step early."""
    points = []
    edge = 0
    while True:
        start = ref_delay + edge * period - (step if edge >= step_edge else 0.0)
        if start > stop:
            break
        points += [(start, 0), (start + REF_EDGE, vdd), (start + period / 2, vdd), (start + period / 2 + REF_EDGE, 0)]
        edge += 1
    pairs = [f"{time:.12g} {level:g}" for time, level in points]
    rows = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return "\n".join(["vref ref_src 0 pwl(0 0", *[f"+ {row}" for row in rows], "+ )"])


def core_deck(corner, band, vctrl, ref_delay, stop, probes, opened=False, hold=False, step_edge=None):
    """The whole core at one band, preset at vctrl. Each run ends where its session pauses it,
    and stop only bounds the transient. With step_edge the reference comes PHASE_STEP early from
    that edge on."""
    vdd = corner.vdd
    period = 1 / F_REF
    cmp_period = period * CMP_DIVIDE
    core = "pll_core_open" if opened else "pll_core"
    presets = FILTER_NODES + (OPEN_FILTER_NODES if opened else ())
    reference = (f"vref ref_src 0 pulse(0 {vdd} {ref_delay} {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE} {period})"
                 if step_edge is None else stepped_reference(vdd, ref_delay, period, stop, step_edge, PHASE_STEP))
    lines = [
        "* whole loop opened after the pump" if opened else
        "* whole loop with hold asserted" if hold else "* whole loop on transistors",
        corner.includes(["ring", "divider"] if opened else ["ring", "divider", "pll_core"]),
        f".include {open_core(corner.folder)}" if opened else "",
        f"vip vip 0 {vdd}",
        f"vdig vdig 0 {vdd}",

        # reference through a kit buffer with real edges
        reference,
        "xbref ref_src 0 0 vdig vdig ref sky130_fd_sc_hd__buf_4",

        # codes and controls from the logic's side
        # The comparator clock is the reference over 8, so it keeps the reference's phase and
        # every source corner falls on the reference's own grid.
        f"vcmp cmp_in 0 pulse(0 {vdd} {ref_delay + period} {REF_EDGE} {REF_EDGE} {cmp_period / 2 - REF_EDGE} {cmp_period})",
        kit_buffer("bcmp", "cmp_in", "cmp_clk", "vdig"),
    ]
    controls = {"pd": 0, "hold": int(hold), "cmp_swap": 0, **band_controls(band), **pump_controls(),
                **duty_controls()}
    lines += logic_levels(vdd, controls)
    lines += [
        "xcore vip 0 pd ref hold band2 band1 band0 icp1 icp0 code5 code4 code3 code2 code1 code0",
        f"+ cmp_clk cmp_swap clk_out clk90_out fb_clk fb_quad duty_high vctrl {core}",

        *output_loads(),

        ".ic " + " ".join(f"v({node})={vctrl}" for node in presets)
        + f" v({RING_KICK[0]})={vdd} v({RING_KICK[1]})={vctrl}" + preset_states(corner, vdd)
        + behavioural_ic(corner, "xcore.xring"),
        ".save " + " ".join(probes),
        ".option method=trap klu",
        f".tran 5p {stop} 0 {MAX_STEP_PS}p",
        ".end",
    ]
    return "\n".join(lines)


def core_frequency(corner, band, vctrl, f_guess, tag, settle, count, opened=False, hold=False):
    """Frequency of clk_out over count cycles after settle cycles, in the whole core."""
    cycles = settle + count
    stop_bound = (cycles + 1) / f_guess * BAND_STEP_MAX ** (RUN_EXTENSIONS + 1)
    session = Session(corner, tag, core_deck(corner, band, vctrl, 1.0, stop_bound, ["v(clk_out)"],
                                             opened=opened, hold=hold))
    try:
        edges = ring_edges(session, "v(clk_out)", corner.vdd / 2, 0.0, cycles, f_guess)
    finally:
        cpu = session.close()
    counted = edges[settle:cycles + 1]
    return count / (counted[-1] - counted[0]), cpu


# BAND

def band_count(f_ring, f_ref):
    """fb_clk count in the search's 64 reference cycles, floored as the counter reads it."""
    if not f_ring > 0 or not f_ref > 0:
        raise measure.MeasureError("frequencies must be positive")
    return math.floor(COUNT_CYCLES * f_ring / (DIVIDE * f_ref))


def choose_band(corner, vhold):
    # The search's own condition: the whole core with hold asserted, so its filter holds vctrl.
    # Bands run from the fastest down and the scan stops at the first one under the target count,
    # which completes the bracket that the band rule looks at.
    cpu = 0.0
    at_vhold, counts = {}, {}
    f_guess = F_OUT
    for band in range(BANDS):
        at_vhold[band], used = core_frequency(corner, band, vhold, f_guess, f"hold_band{band}",
                                              RING_SETTLE_CYCLES, RING_COUNT_CYCLES, hold=True)
        cpu += used
        counts[band] = band_count(at_vhold[band], F_REF)
        corner.progress(f"band {band} at the hold voltage: {at_vhold[band] / 1e6:.1f} MHz, count {counts[band]}")
        if counts[band] < COUNT_CYCLES:
            break
        f_guess = at_vhold[band] / BAND_STEP_MAX
    return pick_band(counts), counts, at_vhold, cpu


def vctrl_for(corner, band, vhold, f_vhold):
    # The ring's simulated frequency moves by about 0.05 % with the time steps that the rest of the
    # circuit forces, which is more than the loop settles in its run. So vctrl is searched in the
    # whole loop itself, opened after the pump, by a secant on log frequency from the hold point.
    cpu = 0.0
    points = [(vhold, f_vhold)]
    vctrl = vhold + (np.log(F_OUT) - np.log(f_vhold)) / -KF_GUESS
    f_guess = F_OUT
    for run in range(SEARCH_RUNS):
        f_out, used = core_frequency(corner, band, vctrl, f_guess, f"open{run}",
                                     OPEN_SETTLE_CYCLES, OPEN_COUNT_CYCLES, opened=True)
        cpu += used
        points.append((vctrl, f_out))
        corner.progress(f"loop opened after the pump: vctrl {vctrl:.4f} V, {f_out / 1e6:.3f} MHz")
        (v1, f1), (v2, f2) = points[-2], points[-1]
        slope = (np.log(f2) - np.log(f1)) / (v2 - v1)
        if slope >= 0:
            raise SimulationError(f"band {band}: frequency does not fall as vctrl rises")
        if abs(f_out / F_OUT - 1) < SEARCH_TOLERANCE:
            break
        vctrl = float(np.clip(vctrl + (np.log(F_OUT) - np.log(f_out)) / slope, 0.3, 1.5))
    else:
        raise SimulationError(f"band {band}: {SEARCH_RUNS} runs left the loop at {f_out / 1e6:.3f} MHz")
    return vctrl, f_out, -slope, cpu


# FREE RUN AND CLOSED LOOP

def free_run(corner, band, vctrl, f_ring, tag):
    # The reference starts only after the first feedback edge, which this run times, and its own
    # first edge gives the lag from the source's start to the PFD's input with the PFD's own load.
    probes = ["v(fb_clk)", REF_PROBE]
    ref_start = FREE_RUN_CYCLES / f_ring
    stop = (FREE_RUN_CYCLES + 2) / f_ring
    session = Session(corner, f"free_{tag}", core_deck(corner, band, vctrl, ref_start, 2 * stop, probes))
    try:
        session.advance(stop)
        wave = session.read(probes)
    finally:
        cpu = session.close()
    half = corner.vdd / 2
    fb_edges = measure.crossings(wave["time"], wave["v(fb_clk)"], half, "rise")
    if len(fb_edges) < 1 or fb_edges[0] > ref_start:
        raise SimulationError(f"free run {tag}: no feedback edge in {FREE_RUN_CYCLES} ring cycles")
    if fb_edges[0] < FIRST_EDGE_MIN:
        raise SimulationError(f"free run {tag}: first feedback edge at {fb_edges[0]:.3g} s, "
                              "before the reference can lead it")
    ref_edges = measure.crossings(wave["time"], wave[REF_PROBE], half, "rise")
    if len(ref_edges) != 1:
        raise SimulationError(f"free run {tag}: {len(ref_edges)} reference edges, expected 1")
    return fb_edges[0], ref_edges[0] - ref_start, cpu


def trend(errors, block=CMP_DIVIDE, last=JUDGED_CYCLES):
    """Change of the error over last cycles, from the means of the last two blocks of block cycles.

    The comparator clock, the reference over 8, puts a ripple of about 1 ps on single cycles, which
    a difference of two single errors reads as drift. Means over whole comparator periods drop it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("errors must be a finite sequence")
    if len(errors) < 2 * block:
        raise measure.MeasureError(f"{len(errors)} errors, need {2 * block}")
    return float((errors[-block:].mean() - errors[-2 * block:-block].mean()) * last / block)


def settled(errors, block=CMP_DIVIDE, tolerance=SETTLED_DRIFT, looks=SETTLED_LOOKS):
    """True once the trend over ten cycles is under tolerance now and at each of the blocks before.

    Earlier trends are looked at too, because the error turns at the top of the step response, and
    at tt the trend of its tail falls to 0.3 to 0.5 ps between cycles 70 and 90 before it rises
    again to 1.7 ps, so one or two trends alone can read flat.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("errors must be a finite sequence")
    if len(errors) < (looks + 1) * block:
        return False
    return all(abs(trend(errors[:len(errors) - look * block], block)) < tolerance for look in range(looks))


def stop_cycles(minimum=MIN_CYCLES, maximum=MAX_CYCLES, chunk=CHUNK_CYCLES):
    """Reference cycle counts at which the run pauses to look at the error."""
    if not 0 < minimum <= maximum or chunk <= 0:
        raise ValueError("need 0 < minimum <= maximum and a positive chunk")
    return list(range(minimum, maximum, chunk)) + [maximum]


def closed_loop(corner, band, vctrl, ref_delay, tag):
    # Each pause falls three quarters of a reference period after an edge, so every edge so far has
    # its feedback edge. The run ends at the first pause where the error has settled, or at the cap.
    # A pause that fell on a source's corner (the reference's falling edge) twice ended the
    # run with "timestep too small", so pauses keep 2.4 ns clear of every corner, and the first
    # pause comes early, before the reference starts. Every pause falls after the step.
    period = 1 / F_REF
    half = corner.vdd / 2
    stop_bound = ref_delay + (MAX_CYCLES + 1) * period
    session = Session(corner, f"loop_{tag}", core_deck(corner, band, vctrl, ref_delay, stop_bound,
                                                         list(LOOP_PROBES), step_edge=STEP_EDGE))
    try:
        session.advance(ref_delay / 2)
        for cycles in stop_cycles():
            session.advance(ref_delay - PHASE_STEP + (cycles - 0.25) * period)
            wave = session.read(list(EDGE_PROBES))
            reference = measure.crossings(wave["time"], wave[REF_PROBE], half, "rise")
            feedback = measure.crossings(wave["time"], wave["v(fb_clk)"], half, "rise")
            errors = measure.edge_errors(reference, feedback)
            if len(reference) != cycles:
                raise SimulationError(f"{len(reference)} reference edges by {cycles} periods")
            corner.progress(f"closed loop: {cycles} reference cycles, error {errors[-1] * 1e12:.2f} ps")
            if settled(errors):
                break
        wave = session.read(list(LOOP_PROBES))
    finally:
        cpu = session.close()
    return wave, cpu


def lock_figures(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    reference = measure.crossings(time, wave[REF_PROBE], half, "rise")
    feedback = measure.crossings(time, wave["v(fb_clk)"], half, "rise")
    errors = measure.edge_errors(reference, feedback)
    if len(reference) < MIN_CYCLES:
        raise SimulationError(f"{len(reference)} reference edges, expected {MIN_CYCLES} or more")
    phase_error = measure.peak_error(errors, JUDGED_CYCLES)
    drift = measure.drift(errors, JUDGED_CYCLES)
    window = (time >= reference[-JUDGED_CYCLES - 1]) & (time <= reference[-1])
    current = -np.trapezoid(wave["i(vip)"][window], time[window]) / (time[window][-1] - time[window][0])
    return reference, errors, phase_error, drift, current * vdd


def start_state(wave, reference, edge=0):
    """vctrl and the filter's inner node at a reference edge, before the pump answers it."""
    at = reference[edge]
    return (float(np.interp(at, wave["time"], wave["v(vctrl)"])),
            float(np.interp(at, wave["time"], wave[f"v({FILTER_ZERO})"])))


# MODEL AGAINST TRANSISTORS

def model_error_pct(transistor, model, cycles=MODEL_CYCLES):
    """Largest difference of the per-cycle corrections e[k] - e[k+1] over the first cycles errors,
    model against transistors, as a percentage of the transistors' largest correction."""
    sequences = []
    for name, errors in (("transistor", transistor), ("model", model)):
        try:
            errors = np.asarray(errors, dtype=float)
        except (TypeError, ValueError):
            raise measure.MeasureError(f"{name} errors are not numbers") from None
        if errors.ndim != 1 or len(errors) < cycles:
            raise measure.MeasureError(f"{name} errors: need a sequence of {cycles} or more")
        if not np.all(np.isfinite(errors[:cycles])):
            raise measure.MeasureError(f"{name} errors are not all finite")
        sequences.append(-np.diff(errors[:cycles]))
    corrections, predicted = sequences
    scale = np.max(np.abs(corrections))
    if not scale > 0:
        raise measure.MeasureError("the transistors made no correction")
    return float(100 * np.max(np.abs(predicted - corrections)) / scale)


def compare_model(parameters, vctrl_preset, vctrl_start, vzero_start, errors):
    """The model's errors from the transistors' state at the step, and model_error_pct.

    parameters hold the kept band alone, as band 0. A model curve that misses the preset's
    frequency by 1 % at the same vctrl ramps the error by 100 ps a cycle, which would swamp the
    loop's own response, so the model starts the same distance from its own lock point as the
    transistors started from theirs.
    """
    model_lock = curves(parameters)[0].vctrl_for(DIVIDE * F_REF)
    if model_lock is None:
        raise SimulationError(f"the model's band cannot reach {DIVIDE * F_REF / 1e6:g} MHz")
    shift = model_lock - vctrl_preset
    model = correction_sequence(parameters, F_REF, 0, vctrl_start + shift, errors[0],
                                cycles=MODEL_CYCLES, vzero=vzero_start + shift, icp_code=ICP_CODE)
    return shift, model, model_error_pct(errors, model)


# PLOT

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


def cpu_since(before):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main():
    from bench.parameters import measure_at_lock

    corner = Corner(os.environ)
    cpu = {}

    vhold, cpu["hold"] = hold_voltage(corner)
    corner.progress(f"hold voltage {vhold:.4f} V")
    band, counts, at_vhold, cpu["bands"] = choose_band(corner, vhold)
    measure.figure("vhold_v", vhold)
    for code, f_band in at_vhold.items():
        measure.figure(f"f_vhold_band{code}_mhz", f_band / 1e6)
        measure.figure(f"count_band{code}", counts[code])
    vctrl, f_ring, gain, cpu["search"] = vctrl_for(corner, band, vhold, at_vhold[band])

    # The block runs come first, because the loop starts at the pump's null. Behavioural stand-ins
    # are not measured, so a debugging run starts at no offset and is not compared.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters = None if corner.behavioural else measure_at_lock(corner, band, vctrl, f_ring, gain)
    cpu["model"] = cpu_since(before)
    null = 0.0
    if parameters is not None:
        parameters.save(corner.folder / "model_parameters.json")
        null = parameters.pump_offset_s

    first_fb_edge, ref_lag, cpu["free"] = free_run(corner, band, vctrl, f_ring, "run")

    # Until the first reference edge the loop run repeats the free run, so its first feedback edge
    # comes at the same time and the reference sits at the pump's null. From edge STEP_EDGE on the
    # reference comes PHASE_STEP early, once the ring has settled from its kick.
    ref_delay = first_fb_edge - null - ref_lag

    corner.progress(f"closed loop in band {band} from vctrl {vctrl:.4f} V at the null, {null * 1e12:.1f} ps, "
                    f"a {PHASE_STEP * 1e12:.0f} ps step at reference edge {STEP_EDGE}")
    wave, cpu["loop"] = closed_loop(corner, band, vctrl, ref_delay, "main")
    reference, errors, phase_error, drift, power = lock_figures(wave, corner.vdd)
    vctrl_step, vzero_step = start_state(wave, reference, STEP_EDGE)
    plot_lock(corner.folder / "lock_transient.png", wave, reference, errors)

    if parameters is None:
        raise SimulationError(f"behavioural stand-ins in use ({', '.join(corner.behavioural)}): "
                              "a debugging run, not a transistor result")
    corner.progress("model against transistors from the state at the step")
    shift, model, error_pct = compare_model(parameters, vctrl, vctrl_step, vzero_step, errors[STEP_EDGE:])

    measure.figure("band", band)
    measure.figure("vctrl_start_v", vctrl)
    measure.figure("f_ring_mhz", f_ring / 1e6)
    measure.figure("kf_per_v", gain)
    measure.figure("null_ps", null * 1e12)
    measure.figure("start_error_ps", errors[0] * 1e12)
    measure.figure("before_step_error_ps", errors[STEP_EDGE - 1] * 1e12)
    measure.figure("step_ps", (errors[STEP_EDGE] - errors[STEP_EDGE - 1]) * 1e12)
    measure.figure("cycles_run", len(errors))
    measure.figure("phase_error_ps", phase_error * 1e12)
    measure.figure("final_error_ps", errors[-1] * 1e12)
    measure.figure("drift_ps", drift * 1e12)
    measure.figure("trend_ps", trend(errors) * 1e12)
    measure.figure("power_mw", power * 1e3)
    measure.figure("model_lock_shift_mv", shift * 1e3)
    measure.figure("model_error_pct", error_pct)
    measure.figure("loop_cpu_min", cpu["loop"] / 60)
    measure.figure("model_cpu_min", cpu["model"] / 60)
    measure.figure("total_cpu_min", sum(cpu.values()) / 60)
    summary = {
        "corner": corner.name, "band": band, "counts": counts, "vhold_v": vhold, "vctrl_start_v": vctrl,
        "null_ps": null * 1e12, "step_edge": STEP_EDGE,
        "state_at_step": {"error_s": errors[STEP_EDGE], "vctrl": vctrl_step, "vzero": vzero_step},
        "cycles_run": len(errors), "phase_error_ps": phase_error * 1e12, "drift_ps": drift * 1e12,
        "trend_ps": trend(errors) * 1e12, "power_mw": power * 1e3, "errors_ps": list(errors * 1e12),
        "model_errors_ps": list(model * 1e12), "model_error_pct": error_pct, "cpu_s": cpu,
    }
    (corner.folder / "loop_summary.json").write_text(json.dumps(summary, indent=1))
    corner.progress(FINISHED)


if __name__ == "__main__":
    run_bench("loop", main, ImportError)
