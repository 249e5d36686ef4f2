import math
from pathlib import Path

import numpy as np

from bench import measure
from bench.spice import (DUTY_PINS, F_OUT, F_REF, REF_EDGE, band_controls, deck, duty_controls, kit_buffer,
                         logic_levels, printed_value, pump_controls, ring_with_loads, run_ngspice, supplies)

# RING RUNS, BY COUNT
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 20               # the period still creeps by 5e-4 over the first 40 cycles, alike with
                                 # either steady current, so the pair's difference needs fewer
FREE_CYCLES = 12
FREE_END = (SETTLE_CYCLES + FREE_CYCLES) / F_OUT
KICK_PHASES = 20
KICK_SPACING = 5                 # cycles from one kick to the next
KICK_CHARGE = 0.3e-15            # about 1 % of the charge swing on a ring node
KICK_HALF_WIDTH = 10e-12
BEFORE_EDGES = 3                 # rising edges that fix the phase before a kick
AFTER_SKIP = 2                   # rising edges left out while the amplitude recovers
MIN_KICKS = 20
STEADY_CURRENT = 5e-6

# NOISE RUNS
BIAS_POINTS = 32
NOISE_FREQS = (1e4, 1e5, 1e6, 1e7, 1e8)
LOOP_NOISE_PER_DECADE = 10       # the filter's pole near 8 MHz shapes its noise
EDGE_NOISE_START = 1e4
EDGE_NOISE_STOP = 1e11
PUMP_CYCLES = 4

# PRESETS
DIVIDER_STAGES = 3
REPLICA_STAGES = 1           # div_replica on the reference path
DIVIDER_HIGH = ("xdivider.half", "xdivider.quarter", "fb_clk")
DIVIDER_STATE_LOW = ("xdivider.xhalf.state", "xdivider.xquarter.state", "xdivider.xeighth.state")


# RING WITH ITS LOADS

def ring_deck(corner, band, vctrl, stop, step, data, probes, kicks=(), extra=()):
    vdd = corner.vdd
    body = [*supplies(vdd), *ring_with_loads(vdd, vctrl, band)]
    if kicks:
        # Each kick is a triangle of current into o1p, so its charge is exactly known.
        points = ["0 0"]
        for at, charge in kicks:
            peak = charge / KICK_HALF_WIDTH
            points += [f"{at - KICK_HALF_WIDTH:.6e} 0", f"{at:.6e} {peak:.6e}", f"{at + KICK_HALF_WIDTH:.6e} 0"]
        body.append(f"ikick 0 o1p pwl({' '.join(points)})")
    body += [
        *extra,
        f".ic v(o1p)={vdd} v(o1n)={vctrl}"
        + "".join(f" v({node})={vdd}" for node in DIVIDER_HIGH)
        + "".join(f" v({node})=0" for node in DIVIDER_STATE_LOW),
        ".option method=trap klu",
        f".tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}",
    ]
    return deck("* ring with its loads", corner, ["ring", "divider"], body,
                ["run", f"wrdata {data} {' '.join(probes)}"])


RING_PROBES = ("v(o1p)", "v(o1n)", "v(o4p)", "v(o4n)", "v(clk_main)", "v(clk_out)")


def ring_edges(wave):
    """Rising zero crossings of the first stage's differential output."""
    return measure.crossings(wave["time"], wave["v(o1p)"] - wave["v(o1n)"], 0.0, "rise")


def settled_period(edges, after):
    edges = edges[edges >= after]
    if len(edges) < 4:
        raise measure.MeasureError(f"{len(edges)} ring edges after {after:g} s, need 4")
    index = np.arange(len(edges))
    slope, _ = np.polyfit(index, edges, 1)
    return float(slope), edges


def one_cycle(wave, edges, points):
    """Node voltages at evenly spaced phases of the last whole cycle, phase 0 at a rising crossing."""
    start, stop = edges[-2], edges[-1]
    times = start + (stop - start) * np.arange(points) / points
    return {name: np.interp(times, wave["time"], wave[name]) for name in wave if name != "time"}


def edge_rate(time, value, level, after):
    """Mean slope of the rising crossings of level after a time, in V/s."""
    edges = measure.crossings(time, value, level, "rise")
    edges = edges[edges >= after]
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} rising edges after {after:g} s, need 2")
    slope = np.gradient(value, time)
    rates = np.interp(edges, time, slope)
    if np.any(rates <= 0):
        raise measure.MeasureError("an edge with no rising slope")
    return float(np.mean(rates))


# IMPULSE SENSITIVITY

def kick_plan(first_edge, period):
    """Kick times and charges, KICK_PHASES phases across the cycle after the first edge."""
    kicks = []
    for j in range(KICK_PHASES):
        cycle = BEFORE_EDGES + 1 + j * KICK_SPACING
        kicks.append((first_edge + (cycle + j / KICK_PHASES) * period, KICK_CHARGE))
    return kicks


def kick_shifts(edges, period, kicks):
    """Phase of each kick in the cycle and the delay that it left on the later edges.

    The simulated period moves by a few parts in 10^4 with the time steps that the kicks force and
    still creeps slowly after the ring has started, so the period is fitted around each kick in the
    kicked run itself. The undisturbed edges between kicks form segments. Lines with one common
    period and an offset each are fitted through the two segments either side of a kick, and its
    shift is the step between the offsets just before and just after it. A positive shift is a
    later edge.
    """
    edges = np.asarray(edges, dtype=float)
    times = [at for at, _ in kicks]
    bounds = [-math.inf] + times + [math.inf]
    segments = []
    for j in range(len(bounds) - 1):
        inside = edges[(edges > bounds[j] + KICK_HALF_WIDTH) & (edges < bounds[j + 1] - KICK_HALF_WIDTH)]
        if j > 0:
            inside = inside[AFTER_SKIP:]
        if j < len(bounds) - 2:
            inside = inside[-BEFORE_EDGES:]
        if len(inside) < 2:
            raise measure.MeasureError(f"{len(inside)} undisturbed ring edges around the kick at {bounds[j + 1]:g} s")
        segments.append(inside)

    results = []
    for j, (at, charge) in enumerate(kicks):
        near = range(max(0, j - 1), min(len(segments), j + 3))
        offsets, local_period = segment_fit([segments[k] for k in near], period)
        before, after = offsets[j - near[0]], offsets[j + 1 - near[0]]
        last = before + local_period * np.round((segments[j][-1] - before) / local_period)
        phase = (at - last) / local_period
        if not -0.05 <= phase < 1.05:
            raise measure.MeasureError(f"kick at {at:g} s lands at phase {phase:.3f}, not inside one cycle")
        results.append((phase % 1.0, after - before, charge))
    return results


def segment_fit(segments, period):
    """Offsets of edge segments on one common period, by least squares."""
    first = segments[0][0]
    cycles = [np.round((segment - first) / period) for segment in segments]
    design = np.zeros((sum(len(segment) for segment in segments), len(segments) + 1))
    row = 0
    for j, count in enumerate(cycles):
        design[row:row + len(count), j] = 1.0
        design[row:row + len(count), -1] = count
        row += len(count)
    solution, *_ = np.linalg.lstsq(design, np.concatenate(segments), rcond=None)
    offsets = solution[:-1]
    if abs(solution[-1] / period - 1) > 0.01:
        raise measure.MeasureError(f"ring period {solution[-1]:g} s around a kick, {period:g} s free")
    return offsets, float(solution[-1])


def periodic_interp(phases, values, at):
    """Linear interpolation of samples of a periodic function of phase (cycles)."""
    order = np.argsort(np.asarray(phases, dtype=float) % 1.0)
    phases = np.asarray(phases, dtype=float)[order] % 1.0
    values = np.asarray(values, dtype=float)[order]
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases, values, period=1.0)


def isf_from_kicks(shifts):
    """ISF in seconds of delay per coulomb into o1p."""
    if len(shifts) < MIN_KICKS:
        raise measure.MeasureError(f"{len(shifts)} kicks, need {MIN_KICKS}")
    phases, sensitivity = (np.array(column) for column in zip(*[(phase, shift / charge)
                                                                 for phase, shift, charge in shifts]))
    uniform = periodic_interp(phases, sensitivity, np.arange(1000) / 1000)
    return {"phase": phases.tolist(), "s_per_coulomb": sensitivity.tolist(),
            "kick_mean_s_per_coulomb": float(np.mean(uniform)),
            "rms_s_per_coulomb": float(np.sqrt(np.mean(uniform ** 2)))}


def steady_runs(corner, band, vctrl):
    """The ring with a steady current into o1p either way: its rising edges and settled period."""
    runs = {}
    cpu = 0.0
    for sign, tag in ((1, "up"), (-1, "down")):
        data = f"noise_ring_{tag}.txt"
        deck = ring_deck(corner, band, vctrl, FREE_END, 1 / (F_OUT * STEPS_PER_CYCLE),
                         data, ("v(o1p)", "v(o1n)"), extra=[f"isteady 0 o1p dc {sign * STEADY_CURRENT}"])
        cpu += run_ngspice(corner, f"noise_ring_{tag}", deck)
        edges = ring_edges(measure.read_wrdata(corner.folder / data, ("v(o1p)", "v(o1n)")))
        runs[sign] = (settled_period(edges, (SETTLE_CYCLES - 2) / F_OUT)[0], edges)
    return runs, cpu


def steady_sensitivity(periods, period):
    """Mean of the ISF, from the period with a steady current into o1p either way.

    The kicks resolve the ISF's sharp steps too coarsely to give its small mean, which sets the
    flicker noise that the ring turns into phase noise. A current either way cancels the even
    order of the period's response; at tt, 5 uA read the same slope as 20 uA.
    """
    return (periods[1] - periods[-1]) / (2 * STEADY_CURRENT * period)


def kick_start(steady, free_end=FREE_END):
    """Period and first edge for the kick plan, from the two steady runs, whose mean edges are the
    free ring's to first order. The first kick comes BEFORE_EDGES + 1 periods after that edge, so
    the edge is the first that puts it after the free ring's window."""
    count = min(len(edges) for _, edges in steady.values())
    edges = (steady[1][1][:count] + steady[-1][1][:count]) / 2
    period = (steady[1][0] + steady[-1][0]) / 2
    later = edges[edges + (BEFORE_EDGES + 1) * period >= free_end]
    if len(later) == 0:
        raise measure.MeasureError("no steady-run edge near the end of the free ring's window")
    return period, float(later[0])


def kicked_ring(corner, band, vctrl, period, first_edge):
    """The ring run free and then kicked. Its start is the free run, since a kick source adds
    nothing before its first kick."""
    kicks = kick_plan(first_edge, period)
    stop = kicks[-1][0] + (AFTER_SKIP + 3) * period
    data = "noise_ring_kicks.txt"
    deck = ring_deck(corner, band, vctrl, stop, period / STEPS_PER_CYCLE, data, RING_PROBES, kicks)
    cpu = run_ngspice(corner, "noise_ring_kicks", deck)
    return measure.read_wrdata(corner.folder / data, RING_PROBES), kicks, cpu


def before(wave, time):
    return {name: values[wave["time"] < time] for name, values in wave.items()}


# DEVICE NOISE OF A DELAY CELL ACROSS THE CYCLE

CELL_OUTPUTS = ("p", "n", "d")      # current into outp, into outn, and their difference


def noise_command(output, source, name, per_decade=1, band=(NOISE_FREQS[0], NOISE_FREQS[-1]), by_device=True):
    """One .noise run, with every device's generators kept if asked, its spectra written as an ASCII
    raw file."""
    # A noise run leaves its integrated plot current, with its spectra the plot before. Plot names
    # are not used, because their numbers count the op runs before them too.
    sweep = f"noise v({output}) {source} dec {per_decade} {band[0]:g} {band[1]:g}" + " 1" * by_device
    return [sweep, "setplot previous", f"write {name}"]


def cell_noise_deck(corner, band, vctrl, bias):
    """One delay cell with every pin held at the ring's voltages at each bias point, the replica
    bias making vbn, and the noise current into each held output read through a current sensor."""
    vdd = corner.vdd
    body = [
        *supplies(vdd),
        f"vctrl vctrl 0 {vctrl} ac 1",
        *logic_levels(vdd, {"pd": 0, **band_controls(band)}),
        "xbias vdd 0 pd vctrl vbn replica_bias",
        "cw_vbn vbn 0 5f",
        "xcell vdd 0 inp inn outp outn vctrl vbn band2 band1 band0 delay_cell",
        f"vinp inp 0 {bias['inp'][0]}",
        f"vinn inn 0 {bias['inn'][0]}",
        f"voutp outp 0 {bias['outp'][0]}",
        f"voutn outn 0 {bias['outn'][0]}",
        "hsense_p sense_p 0 voutp 1",
        "hsense_n sense_n 0 voutn 1",
        "esense_d sense_d 0 sense_p sense_n 1",
    ]
    control = ["set filetype=ascii"]
    for k in range(len(bias["outp"])):
        control += [f"alter v{pin} dc = {bias[pin][k]:.6f}" for pin in ("inp", "inn", "outp", "outn")]
        for output in CELL_OUTPUTS:
            control += noise_command(f"sense_{output}", "vctrl", f"cell_{k}_{output}.raw")
    return deck("* delay cell noise across the cycle", corner, [], body, control)


def read_raw(path):
    """Real vectors of an ASCII raw file that ngspice wrote, by name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such raw file")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split("\t")[2] if "\t" in lines[start + i] else lines[start + i].split()[1]
                 for i in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path}: not an ASCII raw file") from None
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(numbers)} values, expected {points * (count + 1)}")
    try:
        table = np.array([float(number.split(",")[0]) for number in numbers]).reshape(points, count + 1)
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table[:, 1:])):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return {name: table[:, 1 + i] for i, name in enumerate(names)}


def device_noise(vectors):
    """Flicker and thermal parts of each device's noise at the output, in units per root hertz.

    ngspice names a device's total onoise.DEVICE and its generators onoise.DEVICE.GENERATOR, the
    flicker generator being 1overf; every other generator is thermal or shot noise.
    """
    names = {name for name in vectors if name.startswith("onoise.")}
    totals = [name for name in sorted(names)
              if not any(name[:dot] in names for dot in range(len(name)) if name[dot] == ".")]
    if not totals:
        raise measure.MeasureError("no device noise in the noise run")
    result = {}
    for name in totals:
        total = vectors[name]
        flicker = vectors.get(name + ".1overf", np.zeros_like(total))
        if np.any(total < 0) or np.any(flicker < 0):
            raise measure.MeasureError(f"{name}: negative noise density")
        thermal = np.sqrt(np.maximum(total ** 2 - flicker ** 2, 0.0))
        result[name[len("onoise."):]] = (flicker, thermal)
    return result


def transfer_sign(direct, other, difference):
    """Sign of a device's current into outn against its current into outp, from the noise of each
    output and of their difference (noise of one device into two outputs is fully correlated)."""
    cross = np.sum(direct ** 2 + other ** 2 - difference ** 2)
    scale = np.sum(2 * direct * other)
    if scale <= 0:
        return 1.0
    return 1.0 if cross / scale >= 0 else -1.0


def cell_sources(corner, band, vctrl, wave, edges):
    """Each device's flicker and thermal noise current into outp and outn at BIAS_POINTS phases.

    The outn transfer carries its sign against outp. Devices of the replica bias (xbias) are shared
    by the four stages, so they are kept apart from the stage's own devices.
    """
    cycle = one_cycle(wave, edges, BIAS_POINTS)
    bias = {"inp": cycle["v(o4n)"], "inn": cycle["v(o4p)"], "outp": cycle["v(o1p)"], "outn": cycle["v(o1n)"]}
    cpu = run_ngspice(corner, "noise_cell", cell_noise_deck(corner, band, vctrl, bias))

    runs = {output: [device_noise(read_raw(corner.folder / f"cell_{k}_{output}.raw")) for k in range(BIAS_POINTS)]
            for output in CELL_OUTPUTS}
    frequencies = read_raw(corner.folder / "cell_0_p.raw")["frequency"]
    if not np.allclose(frequencies, NOISE_FREQS, rtol=1e-6):
        raise measure.MeasureError(f"noise frequencies {frequencies}, expected {NOISE_FREQS}")
    devices = {}
    for name in runs["p"][0]:
        if not (name.startswith("m.xcell.") or name.startswith("m.xbias.") or ".xcell." in name
                or ".xbias." in name):
            continue
        entry = {"shared": ".xbias." in name or name.startswith("m.xbias.")}
        for part, kind in ((0, "flicker"), (1, "thermal")):
            direct, other, difference = (np.array([runs[output][k][name][part] for k in range(BIAS_POINTS)])
                                         for output in CELL_OUTPUTS)
            sign = transfer_sign(direct, other, difference)
            entry[f"{kind}_p"] = direct.tolist()
            entry[f"{kind}_n"] = (sign * other).tolist()
        devices[name] = entry
    return {"phase": (np.arange(BIAS_POINTS) / BIAS_POINTS).tolist(), "freq_hz": list(NOISE_FREQS),
            "devices": devices, "bias": {pin: values.tolist() for pin, values in bias.items()}}, cpu


def read_value(path, name):
    """A value that ngspice printed into a file as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    try:
        return printed_value(path.read_text(), name)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


# PUMP AND FILTER

def pump_noise_deck(corner, vctrl):
    vdd = corner.vdd
    body = [
        *supplies(vdd),
        *logic_levels(vdd, {"pd": 0, "hold": 0, **pump_controls()}),
        "xbias vdd 0 pd ib_cp bias",
        "cw_ib_cp ib_cp 0 5f",
    ]
    for net, level in (("up", vdd), ("up_b", 0), ("dn", vdd), ("dn_b", 0)):
        body += [f"v{net}_in {net}_in 0 {level}", kit_buffer(f"b{net}", f"{net}_in", net, "vdig"), f"cw_{net} {net} 0 5f"]
    body += [
        "xpump vdd 0 ib_cp up up_b dn dn_b icp1 icp0 hold pout charge_pump",
        f"vpout pout 0 {vctrl} ac 1",
        "hpump spump 0 vpout 1",
        "xfilter vdd 0 fnode hold loop_filter",
        # The inductor only sets the filter's DC level, and 1 MH is far above the filter's impedance
        # at 10 kHz.
        "ldc fnode fsource 1e6",
        f".nodeset v(fnode)={vctrl} v(xfilter.zero)={vctrl}",
        f"vfsource fsource 0 {vctrl} ac 1",
    ]
    control = [
        "set filetype=ascii",

        # each half's DC current at the output, the other half idle
        "alter vdn_in dc = 0",
        f"alter vdn_b_in dc = {vdd}",
        "op",
        "let up_current = i(vpout)",
        "print up_current > pump_up_current.txt",
        f"alter vdn_in dc = {vdd}",
        "alter vdn_b_in dc = 0",
        "alter vup_in dc = 0",
        f"alter vup_b_in dc = {vdd}",
        "op",
        "let down_current = i(vpout)",
        "print down_current > pump_down_current.txt",

        f"alter vup_in dc = {vdd}",
        "alter vup_b_in dc = 0",
        *noise_command("spump", "vpout", "pump_on.raw", LOOP_NOISE_PER_DECADE),
        "alter vup_in dc = 0",
        f"alter vup_b_in dc = {vdd}",
        "alter vdn_in dc = 0",
        f"alter vdn_b_in dc = {vdd}",
        *noise_command("spump", "vpout", "pump_off.raw", LOOP_NOISE_PER_DECADE),
        *noise_command("fnode", "vfsource", "filter.raw", LOOP_NOISE_PER_DECADE),
    ]
    return deck("* pump and filter noise at lock", corner, [], body, control)


def pump_on_time_deck(corner, vctrl, stop, data, probes):
    """PFD in lock, both inputs through the kit buffer and a copy of the divider's output stage, as
    fb_clk and the reference reach it in pll_core, with the same edge. Its up outputs drive one
    pump and its down outputs another, each with the other half idle and its output held at vctrl
    through a sense source, so that each output current carries one half's pulses alone."""
    vdd = corner.vdd
    period = 1 / F_REF
    pulse = f"pulse(0 {vdd} {period / 4} {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE} {period})"
    controls = {"pd": 0, "hold": 0, "idle_low": 0, "idle_high": 1, **pump_controls()}
    body = [
        *supplies(vdd),
        *logic_levels(vdd, controls),
        f"vref ref_src 0 {pulse}",
        "xbref ref_src 0 0 vdig vdig ref sky130_fd_sc_hd__buf_4",
        f"vfb fb_src 0 {pulse}",
        "xbfb fb_src 0 0 vdig vdig fb sky130_fd_sc_hd__buf_4",
        "xrep_fb vdd 0 fb fb_pfd div_replica",
        "xrep_ref vdd 0 ref ref_pfd div_replica",
        "xpfd vdd 0 fb_pfd ref_pfd up up_b dn dn_b pfd",
        "xbias_up vdd 0 pd ib_up bias",
        "xpump_up vdd 0 ib_up up up_b idle_low idle_high icp1 icp0 hold out_up charge_pump",
        f"vsense_up out_up 0 {vctrl}",
        "xbias_down vdd 0 pd ib_down bias",
        "xpump_down vdd 0 ib_down idle_low idle_high dn dn_b icp1 icp0 hold out_down charge_pump",
        f"vsense_down out_down 0 {vctrl}",
        *[f"cw_{net} {net} 0 5f" for net in ("ib_up", "ib_down", "up", "up_b", "dn", "dn_b", "ref", "fb",
                                                "ref_pfd", "fb_pfd")],
        ".option method=trap",
        f".tran 1p {stop:.6e} 0 5p",
    ]
    return deck("* pump on-time in lock", corner, [], body, ["run", f"wrdata {data} {' '.join(probes)}"])


PUMP_PROBES = ("i(vsense_up)", "i(vsense_down)", "v(ref)", "v(xpfd.refi)")


def pulse_charge(time, current, idle_after, period):
    """Charge of the current pulses above the idle current, per reference cycle, with the pulses
    taken as positive."""
    window = time >= idle_after
    time, current = time[window], current[window]
    if time[-1] - time[0] < period:
        raise measure.MeasureError("less than one reference cycle to read the on-time from")
    cycles = math.floor((time[-1] - time[0]) / period)
    stop = time[0] + cycles * period
    inside = time <= stop
    idle = np.percentile(current[inside], 10)
    charge = np.trapezoid(current[inside] - idle, time[inside]) / cycles
    if not charge > 0:
        raise measure.MeasureError("no current pulses of the expected sign")
    return charge


def on_time(time, current, on_current, idle_after, period):
    """Equivalent on-time of one pump half: its pulses' charge a cycle at the output over its DC
    current there. Both currents carry the same sign, so a down half reads as an up half."""
    if not on_current:
        raise measure.MeasureError("the pump half gives no DC current")
    oriented = np.asarray(current, dtype=float) * math.copysign(1.0, on_current)
    return pulse_charge(np.asarray(time, dtype=float), oriented, idle_after, period) / abs(on_current)


def pump_sources(corner, vctrl):
    period = 1 / F_REF
    stop = (PUMP_CYCLES + 0.25) * period
    data = "noise_pump_time.txt"
    cpu = run_ngspice(corner, "noise_pump_time", pump_on_time_deck(corner, vctrl, stop, data, PUMP_PROBES))
    wave = measure.read_wrdata(corner.folder / data, PUMP_PROBES)
    cpu += run_ngspice(corner, "noise_pump", pump_noise_deck(corner, vctrl))

    up_current = read_value(corner.folder / "pump_up_current.txt", "up_current")
    down_current = read_value(corner.folder / "pump_down_current.txt", "down_current")
    if not (up_current > 0 > down_current):
        raise measure.MeasureError(f"pump currents {up_current:.3g} A up and {down_current:.3g} A down "
                                   "do not flow out and in")
    times = [on_time(wave["time"], wave["i(vsense_up)"], up_current, period, period),
             on_time(wave["time"], wave["i(vsense_down)"], down_current, period, period)]
    states = {}
    for state in ("on", "off"):
        vectors = read_raw(corner.folder / f"pump_{state}.raw")
        total = vectors["onoise_spectrum"]
        flicker = np.sqrt(sum(part[0] ** 2 for part in device_noise(vectors).values()))
        states[state] = {"flicker": flicker.tolist(),
                         "thermal": np.sqrt(np.maximum(total ** 2 - flicker ** 2, 0)).tolist()}
    filter_vectors = read_raw(corner.folder / "filter.raw")
    frequencies = filter_vectors["frequency"].tolist()
    edges = {"reference_buffer": edge_rate(wave["time"], wave["v(ref)"], corner.vdd / 2, period),
             "pfd_input": edge_rate(wave["time"], wave["v(xpfd.refi)"], corner.vdd / 2, period)}
    return ({"freq_hz": frequencies, "on_currents_a": [up_current, -down_current], "on_times_s": times,
             "on_time_s": float(np.mean(times)),
             "on": states["on"], "off": states["off"]},
            {"freq_hz": frequencies, "vctrl_noise": filter_vectors["onoise_spectrum"].tolist()},
            edges, cpu)


# EDGE JITTER OF THE BLOCKS ON THE EDGE PATHS

# Each static block is held at its switching point, with the named node at half the supply, and its
# noise referred to the input, over the input's edge rate, gives the jitter of an edge. A slow servo
# sets the input there at DC and is open at every noise frequency (its pole is near 1e-10 Hz). It is
# bounded, because unbounded it let the operating point settle with an input hundreds of volts high.
EDGE_BLOCKS = {
    "d2s": ("d2s_inp", "d2s_out"),
    "dcc": ("dcc_in", "dcc_out"),
    "reference_buffer": ("buf_in", "buf_out"),
    "pfd_input": ("pfd_in", "xpfd_trip.refi"),
}
SERVO_GAIN = 1000
SERVO_SPAN = 0.5                 # the servo moves an input at most this far, so it stays inside the rails
WHITE_BAND = (2e8, 2e9)          # where the input-referred noise is read as white
WANDER_TOP = 1e8


def edge_deck(corner, common_mode):
    vdd = corner.vdd
    body = [
        *supplies(vdd),
        f"vhalf half 0 {vdd / 2}",
        *logic_levels(vdd, duty_controls()),
        f"vd2s_ref d2s_inn 0 {common_mode}",
        "xd2s vdd 0 d2s_inp d2s_inn d2s_out d2s",
        f"xdcc_load vdd 0 d2s_out {DUTY_PINS} load_out dcc",
        "cw_d2s_out d2s_out 0 5f",
        f"xdcc vdd 0 dcc_in {DUTY_PINS} dcc_out dcc",
        "xload_main dcc_out 0 0 vdig vdig load_main sky130_fd_sc_hd__clkbuf_16",
        "cwire_main dcc_out 0 50f",
        "xdetector vdd 0 dcc_out avg ref_half duty_detector",
        "xbuf buf_in 0 0 vdig vdig buf_out sky130_fd_sc_hd__buf_4",
        "xpfd_load vdd 0 buf_out 0 up_l up_b_l dn_l dn_b_l pfd",
        "cw_buf_out buf_out 0 5f",
        "xpfd_trip vdd 0 pfd_in 0 up_t up_b_t dn_t dn_b_t pfd",
    ]
    for name, (pin, node) in EDGE_BLOCKS.items():
        start = common_mode if name == "d2s" else vdd / 2
        body += [
            f"eerr_{name} err_{name} 0 half {node} {SERVO_GAIN}",
            f"rlp_{name} err_{name} lp_{name} 1e9 noisy=0",
            f"clp_{name} lp_{name} 0 1",
            f"bservo_{name} servo_{name} 0 v = {start} + {SERVO_SPAN} * tanh(v(lp_{name}) / {SERVO_SPAN})",
            f"v{name} {pin} servo_{name} 0 ac 1",
            f".nodeset v(lp_{name})=0",
        ]
    control = ["set filetype=ascii", "op",
               f"print {' '.join(f'v({node})' for _, node in EDGE_BLOCKS.values())} > edge_levels.txt"]
    for name, (pin, node) in EDGE_BLOCKS.items():
        control += noise_command(node, f"v{name}", f"edge_{name}.raw", 10, (EDGE_NOISE_START, EDGE_NOISE_STOP),
                                  by_device=False)
    return deck("* edge paths at their switching points", corner, [], body, control)


def white_level(frequency, density, band=WHITE_BAND):
    """Median of a noise density over a band, as its white level."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"fewer than three noise points in {band[0]:g} to {band[1]:g} Hz")
    return float(np.median(density[inside]))


def edge_noise(corner, common_mode):
    """White input-referred noise density of each block at its switching point, in V per root hertz."""
    cpu = run_ngspice(corner, "noise_edge", edge_deck(corner, common_mode))
    levels = {node: read_value(corner.folder / "edge_levels.txt", f"v({node})") for _, node in EDGE_BLOCKS.values()}
    missed = [node for node, level in levels.items() if abs(level - corner.vdd / 2) > 0.01 * corner.vdd]
    if missed:
        raise measure.MeasureError(f"no switching point found for {', '.join(missed)}")
    density, spectra = {}, {}
    for name in EDGE_BLOCKS:
        vectors = read_raw(corner.folder / f"edge_{name}.raw")
        density[name] = white_level(vectors["frequency"], vectors["inoise_spectrum"])
        spectra[name] = (vectors["frequency"], vectors["inoise_spectrum"])
    return density, spectra, cpu


def wander(spectrum, white, slope_in, top=WANDER_TOP):
    """Single-sided PSD of the slow edge-time wander that a block's input noise above its white
    level gives, in s^2/Hz, up to a top frequency."""
    frequency, density = spectrum
    keep = frequency <= top
    excess = np.maximum(density[keep] ** 2 - white ** 2, 0.0)
    return {"freq_hz": frequency[keep].tolist(), "s2_per_hz": (excess / slope_in ** 2).tolist()}


def edge_jitter(density, slope_in, slope_out, vdd):
    """Jitter of one edge through a block: its input noise over the block's noise bandwidth, read
    from the output edge's 10-90 % time, over the input's slope."""
    noise_band = 0.55 / (0.8 * vdd / slope_out)
    return density * math.sqrt(noise_band) / slope_in


# EVERY SOURCE AT THE LOCK POINT

def measure_sources(corner, band, vctrl):
    """Noise sources of the loop at one band and control voltage, from block runs at the corner."""
    cpu = {}
    steady, cpu["ring_steady"] = steady_runs(corner, band, vctrl)
    kicked, kicks, cpu["ring_kicks"] = kicked_ring(corner, band, vctrl, *kick_start(steady))
    wave = before(kicked, FREE_END)
    edges = ring_edges(wave)
    period, settled = settled_period(edges, (SETTLE_CYCLES - 2) / F_OUT)
    isf = isf_from_kicks(kick_shifts(ring_edges(kicked), period, kicks))
    isf["dc_s_per_coulomb"] = steady_sensitivity({sign: run[0] for sign, run in steady.items()}, period)
    cell, cpu["cell"] = cell_sources(corner, band, vctrl, wave, edges)
    pump, loop_filter, pump_edges, cpu["pump"] = pump_sources(corner, vctrl)

    last = wave["time"] >= settled[0]
    common_mode = float(np.mean((wave["v(o1p)"] + wave["v(o1n)"])[last]) / 2)
    density, spectra, cpu["edges"] = edge_noise(corner, common_mode)
    half = corner.vdd / 2
    time = wave["time"]
    slopes = {
        "ring": edge_rate(time, wave["v(o1p)"] - wave["v(o1n)"], 0.0, settled[0]),
        "clk_main": edge_rate(time, wave["v(clk_main)"], half, settled[0]),
        "clk_out": edge_rate(time, wave["v(clk_out)"], half, settled[0]),
        "source": corner.vdd / REF_EDGE,
        **pump_edges,
    }
    jitter = {
        "d2s": edge_jitter(density["d2s"], slopes["ring"], slopes["clk_main"], corner.vdd),
        "dcc": edge_jitter(density["dcc"], slopes["clk_main"], slopes["clk_out"], corner.vdd),
        "reference_buffer": edge_jitter(density["reference_buffer"], slopes["source"],
                                        slopes["reference_buffer"], corner.vdd),
        "pfd_input": edge_jitter(density["pfd_input"], slopes["reference_buffer"], slopes["pfd_input"],
                                 corner.vdd),
    }
    slow = {
        "d2s": wander(spectra["d2s"], density["d2s"], slopes["ring"]),
        "dcc": wander(spectra["dcc"], density["dcc"], slopes["clk_main"]),
        "reference_buffer": wander(spectra["reference_buffer"], density["reference_buffer"], slopes["source"]),
        "pfd_input": wander(spectra["pfd_input"], density["pfd_input"], slopes["reference_buffer"]),
    }
    # The TSPC stages have no static switching point, so each is taken as one PFD input chain, the
    # same two-gate path from a clock edge to a sharp output edge. The copy of the divider's output
    # stage on the reference path (div_replica) counts as one more such stage in the same row.
    stages = DIVIDER_STAGES + REPLICA_STAGES
    jitter["divider"] = math.sqrt(stages) * jitter["pfd_input"]
    slow["divider"] = dict(slow["pfd_input"], s2_per_hz=[stages * value for value in slow["pfd_input"]["s2_per_hz"]])
    return {
        "corner": corner.name, "band": band, "vctrl": vctrl, "f_ring_hz": 1 / period, "stages": 4,
        "isf": isf, "cell": cell, "pump": pump, "filter": loop_filter,
        "edges": {"jitter_s": jitter, "wander": slow, "input_noise_v_per_rthz": density, "slope_v_per_s": slopes},
        "cpu_s": cpu,
    }


# MAIN


def print_jitter(result):
    """The jitter figures of one model.noise.jitter result: the total, each source and the ring's
    flicker share."""
    measure.figure("jitter_rms_ps", result["jitter_rms_ps"])
    for name, value in result["rms_ps"].items():
        measure.figure(f"{name}_jitter_ps", value)
    measure.figure("ring_flicker_share", result["ring_flicker_share"])
