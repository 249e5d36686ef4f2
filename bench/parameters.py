import math
from pathlib import Path

import numpy as np

from bench import measure
from bench.spice import (F_REF, ICP_CODE, REF_EDGE, ROOT, SimulationError, band_controls, deck, logic_levels,
                         pump_controls, ring_with_loads, run_ngspice, supplies)
from model.loop import BANDS, ICP_CODES, Parameters, pick_lock

# OPERATING POINTS
TUNING_V = (0.5, 0.7, 0.9, 1.0, 1.3)     # with the hold voltage added; locks fall near 0.65 to 1.0 V
TABLE_V = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)

# RING RUNS, BY COUNT
# The period still creeps by up to 1 % after the first six, as the bias settles. The error is
# nearly the same at every vctrl, so the ring's relative gain keeps it out.
SETTLE_PERIODS = 6
COUNT_PERIODS = 6
COUNT_MIN = 4                 # fewest whole periods counted after settling
STEPS_PER_PERIOD = 40
BAND0_START_HZ = 1.5e9        # band 0 at 0.5 V, below its value at every corner
BAND0_SHAPE = {0.5: 1.0, 0.7: 0.79, 0.8: 0.67, 0.9: 0.55, 1.0: 0.44, 1.3: 0.165}   # f(v) / f(0.5 V)
BAND_STEP_MAX = 2.0           # largest frequency ratio between adjacent bands
GUESS_MARGIN = 0.92           # a guessed frequency is lowered by this much before sizing a run

# FILTER AND HOLD
HOLD_SETTLE_S = 3e-6            # the preset settles from either rail within 1.9 us at every corner
HOLD_AVERAGE_S = 0.2e-6
FILTER_FIT_HZ = (1e3, 3e8)
FILTER_FIT_RESIDUAL = 0.05    # largest relative misfit of the filter's admittance
DC_PATH_HENRY = 1e6           # sets the floating filter's operating point for the ac runs

# PUMP RUNS
DELAY_SKEW = 1e-9             # long pulses, for the delay from an edge to the current
BRACKET = (-150e-12, 50e-12)  # first bracket of the null, in source skew
LOCAL_STEP = 20e-12           # half-width of the pair of runs around the null
CYCLE = 10e-9
FIRST_EDGE = 1e-9
QUARTER_EDGE = 100e-12


# TABLES AND ARITHMETIC

def read_table(path, columns):
    """Columns of a file that wrdata wrote, with no order assumed in the first one."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise measure.MeasureError(f"{path}: no rows")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise measure.MeasureError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise measure.MeasureError(f"{path}: expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return data


def ring_frequency(time, swing, settle=SETTLE_PERIODS, count_min=COUNT_MIN):
    """Mean frequency over the whole periods after the first few, from rising zero crossings."""
    edges = measure.crossings(time, swing, 0.0, "rise")
    counted = edges[settle:]
    if len(counted) < count_min + 1:
        raise measure.MeasureError(f"{len(edges)} rising edges, need {settle + count_min + 1}")
    return (len(counted) - 1) / (counted[-1] - counted[0])


def fit_filter(freqs, admittance):
    """R, C1 and C2 of a series R-C1 beside C2, fitted to the admittance seen at vctrl.

    For a given R*C1 the admittance is linear in C1 and C2, so only the time constant is searched.
    """
    freqs = np.asarray(freqs, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    s = 2j * np.pi * freqs

    def solve(tau):
        basis = np.stack([s, s / (1 + s * tau)], axis=1) / np.abs(y)[:, None]
        target = y / np.abs(y)
        stacked = np.concatenate([basis.real, basis.imag])
        values, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        c2, c1 = values
        misfit = np.abs(s * c2 + s * c1 / (1 + s * tau) - y) / np.abs(y)
        return float(np.max(misfit)), c1, c2

    taus = np.logspace(-9, -3, 121)
    best = min(range(len(taus)), key=lambda i: solve(taus[i])[0])
    low, high = math.log(taus[max(best - 1, 0)]), math.log(taus[min(best + 1, len(taus) - 1)])
    for _ in range(60):
        third = (high - low) / 3
        if solve(math.exp(low + third))[0] < solve(math.exp(high - third))[0]:
            high -= third
        else:
            low += third
    tau = math.exp((low + high) / 2)
    misfit, c1, c2 = solve(tau)
    if not (c1 > 0 and c2 > 0):
        raise measure.MeasureError("the filter fit gives a capacitance that is not positive")
    if misfit > FILTER_FIT_RESIDUAL:
        raise measure.MeasureError(f"the filter is not a series R-C1 beside C2 (misfit {misfit:.1%})")
    return tau / c1, c1, c2


def pole_frequency(freqs, transfer):
    """First frequency where the transfer falls 3 dB below its low-frequency value."""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if not magnitude[0] > 0:
        raise measure.MeasureError("no transfer at the lowest frequency")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level < -10 * math.log10(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("the transfer does not fall 3 dB inside the sweep")
    i = below[0]
    f0, f1 = math.log(freqs[i - 1]), math.log(freqs[i])
    v0, v1 = level[i - 1], level[i]
    return math.exp(f0 + (-10 * math.log10(2) - v0) / (v1 - v0) * (f1 - f0))


def null_and_gain(error_low, charge_low, error_high, charge_high):
    """Error at which the net charge a cycle is zero, and the charge's slope there (A)."""
    if not error_high > error_low:
        raise measure.MeasureError("the two pump runs need different errors, the later one larger")
    slope = (charge_high - charge_low) / (error_high - error_low)
    if not slope < 0:
        raise measure.MeasureError(f"net charge does not fall as feedback gets later ({slope:.3g} A)")
    return error_low - charge_low / slope, -slope


def interpolate(points, v):
    """Linear in vctrl between table points, held flat past the ends."""
    volts = sorted(points)
    return float(np.interp(v, volts, [points[key] for key in volts]))


# RUNS

class Runs:
    """Block runs of one corner in its run folder, with their CPU time."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}

    def run(self, group, name, text):
        self.cpu[group] = self.cpu.get(group, 0.0) + run_ngspice(self.corner, name, text)

    def path(self, name):
        return self.corner.folder / name


# HOLD

def measure_hold(runs):
    """Hold preset and the time constant of the last approach to it, from a cold start at vdd.

    A transient, because the turned varactors overflow their model in a DC solution from a cold
    start. The hold path slews first, so only the tail between 20 mV and 5 mV from the preset is
    fitted.
    """
    corner = runs.corner
    stop = HOLD_SETTLE_S
    body = [*supplies(corner.vdd), *logic_levels(corner.vdd, {"hold": 1}),
            "xfilter vdd 0 vctrl hold loop_filter",
            f".ic v(vctrl)={corner.vdd:.4f} v(xfilter.zero)={corner.vdd:.4f}",
            ".option method=trap klu"]
    control = [f"tran 2n {stop:.4g} 0 2n",
               f"meas tran preset avg v(vctrl) from={stop - HOLD_AVERAGE_S:.4g} to={stop:.4g}",
               "let far = preset + 0.02",
               "let near = preset + 0.005",
               "meas tran t_far when v(vctrl)=$&far fall=last",
               "meas tran t_near when v(vctrl)=$&near fall=last",
               "echo $&preset $&t_far $&t_near > hold.txt"]
    runs.run("hold", "model_hold", deck("* loop filter with hold asserted", corner, [], body, control))
    path = runs.path("hold.txt")
    fields = path.read_text().split() if path.is_file() else []
    try:
        preset, t_far, t_near = (float(field) for field in fields)
    except ValueError:
        raise measure.MeasureError(f"{path}: expected the preset and two settling times") from None
    if not 0 < preset < corner.vdd:
        raise measure.MeasureError(f"hold preset {preset:.4g} V is outside the supply")
    if not 0 < t_far < t_near < stop - HOLD_AVERAGE_S:
        raise measure.MeasureError(f"hold settling times {t_far:.3g} s and {t_near:.3g} s are out of order")
    return preset, (t_near - t_far) / math.log(4)


# RING TUNING

def ring_body(corner, band, vctrl):
    vdd = corner.vdd
    return [
        *supplies(vdd),
        *ring_with_loads(vdd, vctrl, band, clock_loads=False),

        # A running ring's phases, so that the time steps go to the steady cycle at once.
        f".ic v(o1p)={vdd} v(o1n)={vdd - 0.6:.4f} v(o2p)={vdd - 0.09:.4f} v(o2n)={vdd - 0.51:.4f}"
        f" v(o3p)={vdd - 0.3:.4f} v(o3n)={vdd - 0.3:.4f} v(o4p)={vdd - 0.51:.4f} v(o4n)={vdd - 0.09:.4f}",
        ".option method=trap klu noopiter",
    ]


def ring_control(points, band):
    lines = []
    for i, (vctrl, guess) in enumerate(points):
        period = 1 / (guess * GUESS_MARGIN)
        step = period / STEPS_PER_PERIOD
        stop = (SETTLE_PERIODS + COUNT_PERIODS + 1) * period
        lines += [f"alter vctrl dc = {vctrl}",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  "let swing = v(o1p) - v(o1n)",
                  f"wrdata {ring_file(band, i)} swing",
                  "destroy all"]
    return lines


def ring_file(band, i):
    return f"ring_band{band}_point{i}.txt"


def run_ring_points(runs, band, points, tag):
    corner = runs.corner
    text = deck(f"* ring with its loads, band {band}", corner, ["ring", "divider"],
                ring_body(corner, band, points[0][0]), ring_control(points, band))
    runs.run("ring", f"model_ring_band{band}{tag}", text)
    frequencies = []
    for i, _ in enumerate(points):
        wave = measure.read_wrdata(runs.path(ring_file(band, i)), ["swing"])
        try:
            frequencies.append(ring_frequency(wave["time"], wave["swing"]))
        except measure.MeasureError:
            frequencies.append(None)
    return frequencies


def guesses(band, measured, voltages, start_hz=BAND0_START_HZ):
    if band == 0:
        return [start_hz * float(np.interp(v, list(BAND0_SHAPE), list(BAND0_SHAPE.values()))) for v in voltages]
    faster = measured[band - 1]
    if band == 1:
        return [faster[v] / BAND_STEP_MAX for v in voltages]
    before = measured[band - 2]
    return [faster[v] * faster[v] / before[v] for v in voltages]


def measure_tuning(runs, vhold):
    voltages = sorted(set(TUNING_V) | {round(vhold, 4)})

    # Band 0 at the lowest vctrl first, whose frequency then scales the guesses of the rest.
    start = run_ring_points(runs, 0, [(voltages[0], BAND0_START_HZ)], "_start")[0]
    if start is None:
        raise SimulationError(f"band 0: too few ring periods at vctrl {voltages[0]} V")

    measured = {}
    for band in range(BANDS):
        points = list(zip(voltages, guesses(band, measured, voltages, start)))
        found = run_ring_points(runs, band, points, "")

        # A point whose run held too few periods runs again for twice as long.
        retry = [(v, guess * 0.5) for (v, guess), f in zip(points, found) if f is None]
        if retry:
            again = iter(run_ring_points(runs, band, retry, "_again"))
            found = [f if f is not None else next(again) for f in found]
        missing = [v for v, f in zip(voltages, found) if f is None]
        if missing:
            raise SimulationError(f"band {band}: too few ring periods at vctrl {missing} V")
        measured[band] = dict(zip(voltages, found))
    return [{"vctrl": voltages, "freq_hz": [measured[band][v] for v in voltages]} for band in range(BANDS)]


# FILTER SMALL SIGNAL

def measure_filter(runs):
    corner = runs.corner
    body = [*supplies(corner.vdd), *logic_levels(corner.vdd, {"hold": 0}),
            "xfilter vdd 0 vctrl hold loop_filter",
            f"ldc vset vctrl {DC_PATH_HENRY:g}",
            f"vset vset 0 {TABLE_V[0]}",
            "iac 0 vctrl dc 0 ac 1"]
    control = []
    for i, v in enumerate(TABLE_V):
        control += [f"alter vset dc = {v}",
                    f"ac dec 10 {FILTER_FIT_HZ[0]:g} {FILTER_FIT_HZ[1]:g}",
                    "let zr = real(v(vctrl))",
                    "let zi = imag(v(vctrl))",
                    f"wrdata filter_{i}.txt zr zi",
                    "destroy all"]
    runs.run("filter", "model_filter", deck("* loop filter small signal", corner, [], body, control))
    table = {}
    for i, v in enumerate(TABLE_V):
        data = read_table(runs.path(f"filter_{i}.txt"), 3)
        impedance = data[:, 1] + 1j * data[:, 2]
        admittance = 1 / impedance - 1 / (2j * np.pi * data[:, 0] * DC_PATH_HENRY)
        table[v] = fit_filter(data[:, 0], admittance)
    return table


# REPLICA BIAS

def measure_replica(runs):
    corner = runs.corner
    body = [*supplies(corner.vdd), *logic_levels(corner.vdd, {"pd": 0, **band_controls(0)}),
            f"vctrl vctrl 0 dc {TABLE_V[0]} ac 1",
            "xring vdd 0 pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n ring",
            ".option klu"]
    control = []
    for i, v in enumerate(TABLE_V):
        control += [f"alter vctrl dc = {v}",
                    "ac dec 20 100k 10g",
                    "let hr = real(v(xring.vbn))",
                    "let hi = imag(v(xring.vbn))",
                    f"wrdata replica_{i}.txt hr hi",
                    "destroy all"]
    runs.run("replica", "model_replica", deck("* replica bias with its ring", corner, ["ring"], body, control))
    table = {}
    for i, v in enumerate(TABLE_V):
        data = read_table(runs.path(f"replica_{i}.txt"), 3)
        table[v] = pole_frequency(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return table


# PUMP

def pump_static_body(corner, vctrl):
    vdd = corner.vdd
    sources = ("up", "up_b", "dn", "dn_b", "icp0", "icp1")
    return [
        *supplies(vdd),
        *[f"v{net}_src {net}_src 0 0" for net in sources],
        *[f"xb{net} {net}_src 0 0 vdig vdig {net} sky130_fd_sc_hd__buf_4" for net in sources],
        *logic_levels(vdd, {"pd": 0, "hold": 0}),
        "xbias vdd 0 pd ib bias",
        "xpump vdd 0 ib up up_b dn dn_b icp1 icp0 hold out charge_pump",
        f"vout out 0 {vctrl}",
        ".option klu",
    ]


def measure_pump_currents(runs, vctrl):
    corner = runs.corner
    vdd = corner.vdd
    sweep = f"dc vicp0_src 0 {vdd} {vdd} vicp1_src 0 {vdd} {vdd}"
    control = [
        f"alter vup_src dc = {vdd}", "alter vdn_b_src dc = 0", f"alter vdn_src dc = 0",
        "alter vup_b_src dc = 0", f"alter vdn_b_src dc = {vdd}",
        sweep, "let current = i(vout)", "wrdata pump_up.txt current", "destroy all",
        "alter vup_src dc = 0", f"alter vup_b_src dc = {vdd}",
        f"alter vdn_src dc = {vdd}", "alter vdn_b_src dc = 0",
        sweep, "let current = i(vout)", "wrdata pump_down.txt current", "destroy all",
    ]
    runs.run("pump", "model_pump_static", deck("* pump current by code", corner, [], pump_static_body(corner, vctrl),
                                               control))
    up = read_table(runs.path("pump_up.txt"), 2)[:, 1]
    down = read_table(runs.path("pump_down.txt"), 2)[:, 1]
    if len(up) != ICP_CODES or len(down) != ICP_CODES:
        raise measure.MeasureError(f"expected {ICP_CODES} codes in the pump's current runs")
    if not (np.all(up > 0) and np.all(down < 0)):
        raise measure.MeasureError("the pump's up current must flow out and its down current in")
    return [float(u - d) / 2 for u, d in zip(up, down)], up.tolist(), (-down).tolist()


def quarter_source(skews, vdd):
    """The /4 clock that the divider's last stage divides, each cycle's two rising edges skewed."""
    points = [(0.0, 0.0)]
    for k, skew in enumerate(skews):
        for rise in (0.0, CYCLE / 2):
            start = FIRST_EDGE + k * CYCLE + rise + skew
            points += [(start, 0.0), (start + QUARTER_EDGE, vdd),
                       (start + CYCLE / 4, vdd), (start + CYCLE / 4 + QUARTER_EDGE, 0.0)]
    return "vquarter_src quarter_src 0 pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")"


def pump_dynamic_deck(corner, vctrl, skews, data):
    vdd = corner.vdd
    stop = FIRST_EDGE + len(skews) * CYCLE - 2e-9
    body = [
        *supplies(vdd),
        f"vref_src ref_src 0 pulse(0 {vdd} {FIRST_EDGE} {REF_EDGE} {REF_EDGE} {CYCLE / 2 - REF_EDGE} {CYCLE})",
        "xbref ref_src 0 0 vdig vdig ref sky130_fd_sc_hd__buf_4",

        # feedback from the divider's last stage, loaded as in pll_core
        quarter_source(skews, vdd),
        "xbquarter quarter_src 0 0 vdd vdd quarter sky130_fd_sc_hd__buf_2",
        "xeighth vdd 0 quarter fb fb_b tspc_div2",
        "xretime vdd 0 quarter fb fb_quad retimer",

        *logic_levels(vdd, {"pd": 0, "hold": 0, **pump_controls()}),

        # wired as in pll_core: fb_clk on the PFD's ref side
        "xbias vdd 0 pd ib bias",
        "xpfd vdd 0 fb ref up up_b dn dn_b pfd",
        "xpump vdd 0 ib up up_b dn dn_b icp1 icp0 hold out charge_pump",
        "vsense out vctrl 0",
        "xfilter vdd 0 vctrl hold loop_filter",
        *[f"cw_{net} {net} 0 5f" for net in ("ref", "fb", "quarter", "fb_quad", "up", "up_b", "dn", "dn_b",
                                             "ib", "out")],
        "cw_vctrl vctrl 0 20f",
        f".ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl} v(fb)=0 v(xeighth.state)={vdd}",
        ".option method=trap klu",
    ]
    control = [f"tran 5p {stop:.4g} 0 50p", f"wrdata {data} v(ref) v(fb) i(vsense)"]
    return deck("* PFD and pump as pll_core wires them", corner, [], body, control)


def cycle_figures(wave, vdd, cycles):
    """Feedback-minus-reference error and net charge of each cycle."""
    time = wave["time"]
    reference = measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    feedback = measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    if len(reference) < cycles or len(feedback) < cycles:
        raise measure.MeasureError(f"{len(reference)} reference and {len(feedback)} feedback edges, "
                                   f"expected {cycles}")
    errors, charges = [], []
    for k in range(cycles):
        start = FIRST_EDGE + k * CYCLE - 0.3 * CYCLE
        window = (time >= start) & (time <= start + CYCLE)
        charges.append(float(np.trapezoid(wave["i(vsense)"][window], time[window])))
        errors.append(float(feedback[k] - reference[k]))
    return reference[:cycles], feedback[:cycles], errors, charges


def pulse_delay(time, current, start_edge, stop_edge, sign):
    """Delays from the edge that starts a long pump pulse, and from the edge that ends it, to the
    net current crossing half its plateau."""
    window = (time > start_edge - 0.5e-9) & (time < stop_edge + 2e-9)
    t, i = time[window], sign * current[window]
    if len(t) < 3 or not np.max(i) > 0:
        raise measure.MeasureError("no pump pulse of the expected sign")
    plateau = float(np.median(i[i > 0.5 * np.max(i)]))
    rises = measure.crossings(t, i, plateau / 2, "rise")
    falls = measure.crossings(t, i, plateau / 2, "fall")
    rises, falls = rises[rises > start_edge], falls[falls > stop_edge]
    if len(rises) < 1 or len(falls) < 1:
        raise measure.MeasureError("the pump pulse has no clean edges")
    return rises[0] - start_edge, falls[0] - stop_edge, plateau


def measure_pump_dynamics(runs, vctrl):
    corner = runs.corner
    vdd = corner.vdd

    # long pulses up then down, then a bracket of the null
    skews = [-DELAY_SKEW] * 2 + [DELAY_SKEW] * 2 + [BRACKET[0]] * 2 + [BRACKET[1]] * 2
    runs.run("pump", "model_pump_bracket", pump_dynamic_deck(corner, vctrl, skews, "pump_bracket.txt"))
    wave = measure.read_wrdata(runs.path("pump_bracket.txt"), ["v(ref)", "v(fb)", "i(vsense)"])
    reference, feedback, errors, charges = cycle_figures(wave, vdd, len(skews))
    up_on, up_off, up_current = pulse_delay(wave["time"], wave["i(vsense)"], feedback[1], reference[1], 1)
    down_on, down_off, down_current = pulse_delay(wave["time"], wave["i(vsense)"], reference[3], feedback[3], -1)
    delay = (up_on + up_off + down_on + down_off) / 4
    null, gain = null_and_gain(errors[5], charges[5], errors[7], charges[7])

    # a pair of cycles either side of that null, for the gain at the null
    path = (skews[5] - errors[5] + skews[7] - errors[7]) / 2       # source skew less the error it gave
    centre = null + path
    skews = [centre - LOCAL_STEP] * 2 + [centre + LOCAL_STEP] * 2
    runs.run("pump", "model_pump_null", pump_dynamic_deck(corner, vctrl, skews, "pump_null.txt"))
    wave = measure.read_wrdata(runs.path("pump_null.txt"), ["v(ref)", "v(fb)", "i(vsense)"])
    _, _, errors, charges = cycle_figures(wave, vdd, len(skews))
    null, gain = null_and_gain(errors[1], charges[1], errors[3], charges[3])
    return {"null_s": null, "gain_amps": gain, "delay_s": delay,
            "delays_s": [up_on, up_off, down_on, down_off], "pulse_amps": [up_current, down_current]}


# PARAMETERS

def run_folder(corner):
    folder = corner.folder.resolve()
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def measure_parameters(corner):
    if corner.behavioural:
        raise SimulationError("behavioural stand-ins are not measured for the model")
    runs = Runs(corner)

    corner.progress("model parameters: hold preset")
    vhold, hold_tau = measure_hold(runs)
    corner.progress(f"model parameters: ring tuning, hold preset {vhold:.4f} V")
    bands = measure_tuning(runs, vhold)
    band, vlock = pick_lock(bands, vhold, F_REF)
    if vlock is None:
        raise SimulationError(f"no band reaches {8 * F_REF / 1e6:.0f} MHz at the corner")

    corner.progress(f"model parameters: filter, replica and pump at band {band}, vctrl {vlock:.4f} V")
    filters = measure_filter(runs)
    hold_ohm = hold_tau / (interpolate({v: f[1] + f[2] for v, f in filters.items()}, vhold))
    poles = measure_replica(runs)
    icp, up, down = measure_pump_currents(runs, vlock)
    pump = measure_pump_dynamics(runs, vlock)

    notes = {
        "lock_band": band, "lock_vctrl": vlock,
        "filter_by_vctrl": {f"{v:.2f}": {"r_ohm": r, "c1_farad": c1, "c2_farad": c2}
                            for v, (r, c1, c2) in filters.items()},
        "replica_pole_by_vctrl_hz": {f"{v:.2f}": pole for v, pole in poles.items()},
        "pump_up_amps": up, "pump_down_amps": down,
        "pump_pulse_amps": pump["pulse_amps"], "pump_delays_s": pump["delays_s"],
        "pump_gain_amps": pump["gain_amps"],
        "cpu_s": runs.cpu,
    }
    return Parameters(
        corner=corner.name,
        source=(f"bench/parameters.py measure_parameters at {corner.name}: block runs of the schematic in "
                f"{run_folder(corner)}"),
        vdd=corner.vdd,
        vhold=vhold,
        hold_ohm=hold_ohm,
        bands=bands,
        icp_amps=icp,
        pump_offset_s=pump["null_s"],
        r_ohm=interpolate({v: f[0] for v, f in filters.items()}, vlock),
        c1_farad=interpolate({v: f[1] for v, f in filters.items()}, vlock),
        c2_farad=interpolate({v: f[2] for v, f in filters.items()}, vlock),
        replica_pole_hz=interpolate(poles, vlock),
        delay_s=pump["delay_s"],
        pump_gain=pump["gain_amps"] / icp[ICP_CODE],
        notes=notes,
    )

