import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from bench import measure, pump
from bench.spice import (DIVIDE, F_REF, ICP_CODE, ROOT, SimulationError, band_controls, deck, logic_levels, printed_value,
                         ring_with_loads, run_ngspice, supplies)
from model.loop import BANDS, COUNT_CYCLES, ICP_CODES, Curve, Parameters, PumpCharge, pick_band, pick_lock

# OPERATING POINTS
TUNING_V = (0.5, 0.7, 0.9, 1.0, 1.3)     # with the hold voltage added; locks fall near 0.65 to 1.0 V
TABLE_V = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
LOCK_TUNING_V = (0.7, 0.9, 1.0)  # the kept band about its lock, for the gain there alone

# RING RUNS, BY COUNT
# The period still creeps by up to 1 % after the first six, as the bias settles. The error is
# nearly the same at every vctrl, so the ring's relative gain keeps it out.
SETTLE_PERIODS = 6
COUNT_PERIODS = 6
COUNT_MIN = 4                 # fewest whole periods counted after settling
STEPS_PER_PERIOD = 40
BAND0_START_HZ = 1.5e9        # band 0 at 0.5 V, below its value at every corner
BAND0_SHAPE = {0.5: 1.0, 0.7: 0.79, 0.8: 0.67, 0.9: 0.55, 1.0: 0.44, 1.3: 0.165}   # f(v) / f(0.5 V)
SLOW_SHAPE = {0.5: 1.0, 0.7: 0.78, 0.8: 0.645, 0.9: 0.52, 1.0: 0.405, 1.3: 0.10}   # the slowest band's at tt
BAND_STEP_MAX = 2.0           # largest frequency ratio between adjacent bands
GUESS_MARGIN = 0.92           # a guessed frequency is lowered by this much before sizing a run
LOCK_SPAN_V = 0.05            # a 500 ps step moves vctrl by a few millivolts

# FILTER AND HOLD
HOLD_SETTLE_S = 3e-6            # the preset settles from either rail within 1.9 us at every corner
HOLD_AVERAGE_S = 0.2e-6
FILTER_FIT_HZ = (1e3, 3e8)
FILTER_FIT_RESIDUAL = 0.05    # largest relative misfit of the filter's admittance
DC_PATH_HENRY = 1e6           # sets the floating filter's operating point for the ac runs

# PUMP RUNS
LONG_SKEW = 0.8e-9            # the deck's first half-clock edge comes 0.9 ns after the start
LOCAL_STEP = 20e-12           # half-width of the pair of skews about the null, as in the pump bench
PUMP_MAX_STEP = 20e-12        # as the whole loop's; at 50 ps the charge near the null moves by up to 0.7 fC
# Errors of the charge table, from the null, two to a run. They cover the loop's 500 ps step and
# the undershoot after it.
TABLE_OFFSETS = ((-300e-12, 700e-12), (-150e-12, 550e-12), (-60e-12, 400e-12), (60e-12, 250e-12),
                 (150e-12, 100e-12))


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

    A transient from a cold start, because the approach's time constant is wanted too. The hold
    path slews first, so only the tail between 20 mV and 5 mV from the preset is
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


def ring_control(points, band, tag):
    lines = []
    for i, (vctrl, guess) in enumerate(points):
        period = 1 / (guess * GUESS_MARGIN)
        step = period / STEPS_PER_PERIOD
        stop = (SETTLE_PERIODS + COUNT_PERIODS + 1) * period
        lines += [f"alter vctrl dc = {vctrl}",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  "let swing = v(o1p) - v(o1n)",
                  f"wrdata {ring_file(band, i, tag)} swing",
                  "destroy all"]
    return lines


def ring_file(band, i, tag):
    return f"ring_band{band}{tag}_point{i}.txt"


def run_ring_points(runs, band, points, tag):
    corner = runs.corner
    text = deck(f"* ring with its loads, band {band}", corner, ["ring", "divider"],
                ring_body(corner, band, points[0][0]), ring_control(points, band, tag))
    runs.run("ring", f"model_ring_band{band}{tag}", text)
    frequencies = []
    for i, _ in enumerate(points):
        wave = measure.read_wrdata(runs.path(ring_file(band, i, tag)), ["swing"])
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


def measure_at_hold(runs, vhold):
    """Every band's frequency at the hold preset, band 0 first, and band 0 at the lowest vctrl, whose
    frequency scales the first guesses."""
    start = run_ring_points(runs, 0, [(TUNING_V[0], BAND0_START_HZ)], "_start")[0]
    if start is None:
        raise SimulationError(f"band 0: too few ring periods at vctrl {TUNING_V[0]} V")
    at_hold = {}
    for band in range(BANDS):
        guess = guesses(band, {b: {vhold: f} for b, f in at_hold.items()}, [vhold], start)[0]
        at_hold[band] = measure_points(runs, band, [(vhold, guess)], "_hold")[0]
    return start, at_hold


def kept_bands(at_hold, references_hz):
    """Bands that the band rule keeps for any of the references, from the counts at the preset."""
    kept = set()
    for f_ref in references_hz:
        counts = {band: math.floor(COUNT_CYCLES * f / (DIVIDE * f_ref)) for band, f in at_hold.items()}
        kept.add(pick_band(counts))
    return kept


def measure_tuning(runs, vhold, references_hz):
    """Tuning curves of every band. A band that the band rule keeps for some reference gets every
    point of TUNING_V. The others serve only the search's counts at the preset and the range's ends,
    so they get the preset and the two ends."""
    vhold = round(vhold, 4)
    voltages = sorted(set(TUNING_V) | {vhold})
    ends = (voltages[0], voltages[-1])
    start, at_hold = measure_at_hold(runs, vhold)
    kept = kept_bands(at_hold, references_hz)

    measured = {}
    for band in range(BANDS):
        wanted = voltages if band in kept else sorted({*ends, vhold})
        known = {vhold: at_hold[band], **({voltages[0]: start} if band == 0 else {})}
        shape = measured.get(band - 1) if band > 0 else None
        points = []
        for v in wanted:
            if v in known:
                continue
            if shape is not None and v in shape:
                ratio = shape[v] / shape[vhold]
            else:
                table = BAND0_SHAPE if band == 0 else SLOW_SHAPE
                ratio = (float(np.interp(v, list(table), list(table.values())))
                         / float(np.interp(vhold, list(table), list(table.values()))))
            points.append((v, at_hold[band] * ratio))
        found = dict(zip([v for v, _ in points], measure_points(runs, band, points))) if points else {}
        measured[band] = {**known, **found}
    return [{"vctrl": sorted(measured[band]), "freq_hz": [measured[band][v] for v in sorted(measured[band])]}
            for band in range(BANDS)], sorted(kept)


def measure_points(runs, band, points, tag=""):
    """Frequencies of one band at (vctrl, guess) points, each point that held too few periods run
    again for twice as long."""
    found = run_ring_points(runs, band, points, tag)
    retry = [(v, guess * 0.5) for (v, guess), f in zip(points, found) if f is None]
    if retry:
        again = iter(run_ring_points(runs, band, retry, f"{tag}_again"))
        found = [f if f is not None else next(again) for f in found]
    missing = [v for (v, _), f in zip(points, found) if f is None]
    if missing:
        raise SimulationError(f"band {band}: too few ring periods at vctrl {missing} V")
    return found


def measure_lock_band(runs, vhold, f_ref):
    """The band that the band rule keeps for one reference, from every band's frequency at the
    hold preset, and that band's whole tuning curve.

    The hold preset's point of each band has the guess of the whole tuning run, so it reads the
    same frequency. The kept band's other points are guessed from its own frequency at the preset
    and the slowest band's shape.
    """
    vhold = round(vhold, 4)
    _, at_hold = measure_at_hold(runs, vhold)

    counts = {band: math.floor(COUNT_CYCLES * f / (DIVIDE * f_ref)) for band, f in at_hold.items()}
    band = pick_band(counts)
    shape = {v: float(np.interp(v, list(SLOW_SHAPE), list(SLOW_SHAPE.values()))) for v in LOCK_TUNING_V + (vhold,)}
    points = [(v, at_hold[band] * shape[v] / shape[vhold]) for v in LOCK_TUNING_V if v != vhold]
    curve = dict(zip([v for v, _ in points], measure_points(runs, band, points)))
    curve[vhold] = at_hold[band]
    voltages = sorted(curve)
    return band, counts, {"vctrl": voltages, "freq_hz": [curve[v] for v in voltages]}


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
# The pump bench's own circuit, wired as pll_core, runs at the lock voltage with a search of its own:
# DC currents by code with the output held, long pulses for the delay and pulse currents and a first
# estimate of the null, then the pump bench's settled pair of skews and settled null run.

def pump_control(vctrl, vdd, period, table=False, max_step=PUMP_MAX_STEP):
    codes = [code for code in range(ICP_CODES) if code != ICP_CODE] + [ICP_CODE]
    step = f"{max_step * 1e12:.6g}p"
    lines = [
        f"let period = {period:.6g}",
        "let failed = 0",
        f"let step = {LOCAL_STEP:.6g}",
        "let leak = 0",
        "let slope = 0",
        "let centre = 0",
        "let tries = 0",
        "let inside = 0",
        "let skew1 = 0",
        "let skew2 = 0",
        "let share = 0",
        "let null = 0",
        "let gain = 0",
        "let supply = 0",
        *[f"let {name} = 0" for name in ("errpair1", "errpair2", "qpair1", "qpair2", "errnull", "qnull", "nullskew")],
        *[f"let {side}{code} = 0" for side in ("up", "down") for code in range(ICP_CODES)],
        "let endlong = 5*period - 1e-9",
        "let endpair = 6*period - 1e-9",
        "let endnull = 3*period - 1e-9",
        *[f"let from{k} = {k}*period - 1e-9" for k in (1, 2, 4, 5)],
        *[f"let to{k} = {k + 1}*period - 1e-9" for k in (1, 2, 4, 5)],
        "alterparam period = $&period",
        f"alterparam vc = {vctrl:.6g}",
        "",
    ]

    # DC currents by code, the filter's own current at the running code
    for side, flag in (("up", "upon"), ("down", "downon")):
        lines += ["alterparam drive = 1", f"alterparam {flag} = 1", "reset"]
        for code in codes:
            lines += [f"alter vicp{bit}_src dc = {vdd if code >> bit & 1 else 0}" for bit in range(2)]
            lines += ["op", f"let {side}{code} = i(vsense)"]
            if side == "up" and code == ICP_CODE:
                lines.append("let leak = i(vhold_out) - i(vsense)")
        lines += [f"alterparam {flag} = 0", "alterparam drive = 0", ""]

    lines += [
        # Long pulses: up in cycles 0 to 2 and down from cycle 3, each measured after a cycle at the
        # same skew. Each side's DC current turns its pulse's charge into a distance from the null,
        # and the mean of the two is the first estimate, because the charges that the two pulses
        # lose largely cancel in it. At tt it fell 4 ps from the null, where a secant through the
        # two missed by 48 ps.
        f"let skew1 = {-LONG_SKEW:.6g}",
        f"let skew2 = {LONG_SKEW:.6g}",
        "alterparam sb = $&skew1",
        "alterparam sc = $&skew2",
        "reset",
        f"tran 5p $&endlong 0 {step}",
        "wrdata pump_long.txt v(ref_pfd) v(fb) i(vsense)",
        *cycle_measures(1, 4),
        f"let centre = (skew1 + q1/up{ICP_CODE} + skew2 - q2/down{ICP_CODE})/2",
        "",

        # Gain from a pair of skews about the null, as the pump bench settles it
        "while inside = 0 & tries < 3 & failed = 0",
        "  let tries = tries + 1",
        "  let skew1 = centre - step",
        "  let skew2 = centre + step",
        "  alterparam sb = $&skew1",
        "  alterparam sc = $&skew2",
        "  reset",
        f"  tran 5p $&endpair 0 {step}",
        *[f"  {line}" for line in cycle_measures(2, 5)],
        "  let slope = (q2 - q1)/((tf2 - tr2) - (tf1 - tr1))",
        "  let errpair1 = tf1 - tr1",
        "  let errpair2 = tf2 - tr2",
        "  let qpair1 = q1",
        "  let qpair2 = q2",
        "  let share = -q1/(q2 - q1)",
        "  let centre = skew1 + share*(skew2 - skew1)",
        "  if share >= -0.5 & share <= 1.5",
        "    let inside = 1",
        "  end",
        "end",
        "if slope >= 0 | inside = 0",
        "  let failed = 1",
        "end",
        "let gain = -slope",
        "",

        # Null from a settled run at the pair's estimate
        "alterparam sb = $&centre",
        "alterparam sc = $&centre",
        "reset",
        f"tran 5p $&endnull 0 {step}",
        *cycle_measures(2),
        "let null = (tf1 - tr1) - q1/slope",
        "let nullskew = centre - q1/slope",
        "let errnull = tf1 - tr1",
        "let qnull = q1",
        "let supply = vsup",
        "",
    ]
    if table:
        lines += table_control(step)
    lines += ["echo failed = $&failed > pump_model.txt"]
    names = {"null_s": "null", "gain_a": "gain", "leak_a": "leak", "supply_v": "supply", "tries": "tries",
             **{f"{side}{code}_a": f"{side}{code}" for side in ("up", "down") for code in range(ICP_CODES)}}
    lines += [f"echo {name} = $&{vector} >> pump_model.txt" for name, vector in names.items()]
    return lines


def table_control(step):
    """Net charge of one cycle at errors about the null, each after two cycles at the same skew.
    The null run's point and the pair's first go in too. A skew moves the feedback's clock, so the
    errors are offset from the skews by the divider's delay and are read back.

    The pair's second point, cycle 5 after three cycles at the other skew, read 0.20, 0.19 and
    0.28 fC above the line from the null run's point to the pair's first at tt, ss_hot and ff_cold
    in the CI run of the drawn pump, and it lies within a few ps of the null run's point: at
    ff_cold it was 2.6 ps from it and 0.08 fC above it, so the table rose where it must fall. It
    is left out. Each offset run's second point carries the same history 100 ps or more from the
    null, where that is 4 % of its charge or less."""
    lines = ["echo error_s charge_c > pump_table.txt",
             "echo $&errnull $&qnull >> pump_table.txt",
             "echo $&errpair1 $&qpair1 >> pump_table.txt"]
    for first, second in TABLE_OFFSETS:
        lines += [f"let skew1 = nullskew + {first:.6g}",
                  f"let skew2 = nullskew + {second:.6g}",
                  "alterparam sb = $&skew1",
                  "alterparam sc = $&skew2",
                  "reset",
                  f"tran 5p $&endpair 0 {step}",
                  *cycle_measures(2, 5),
                  "let err1 = tf1 - tr1",
                  "let err2 = tf2 - tr2",
                  "echo $&err1 $&q1 >> pump_table.txt",
                  "echo $&err2 $&q2 >> pump_table.txt"]
    return lines


def cycle_measures(*cycles):
    """Edges and net charge of one or two cycles, the filter's own current added to the charge."""
    lines = ["let vsup = 0",
             "meas tran vsup avg v(vdd) from=0.5n to=1n",
             "let midlevel = vsup/2"]
    for number, cycle in enumerate(cycles, start=1):
        lines += [f"let tr{number} = -1",
                  f"let tf{number} = -1",
                  f"let q{number} = 1",
                  f"meas tran tr{number} when v(ref_pfd)=$&midlevel rise={cycle + 1}",
                  f"meas tran tf{number} when v(fb)=$&midlevel rise={cycle + 1}",
                  f"meas tran q{number} integ i(vsense) from=$&from{cycle} to=$&to{cycle}",
                  f"if tr{number} < 0 | tf{number} < 0 | abs(q{number}) > 1e-9",
                  "  let failed = 1",
                  "end",
                  f"let q{number} = q{number} + leak*period"]
    return lines


def pump_deck(corner, vctrl, period=1 / F_REF, table=False):
    body = pump.netlist().splitlines()
    return deck("* pump bench circuit at the lock voltage", corner, [], body,
                pump_control(vctrl, corner.vdd, period, table))


def read_charge_table(path):
    """The charge table that the pump deck wrote, sorted by error, as Parameters takes it."""
    data = read_table(path, 2)
    order = np.argsort(data[:, 0])
    errors, charges = data[order, 0], data[order, 1]
    if np.any(np.diff(errors) <= 0):
        raise measure.MeasureError(f"{path}: two points at the same error")
    table = {"icp_code": ICP_CODE, "error_s": [float(e) for e in errors], "charge_c": [float(q) for q in charges]}
    try:
        PumpCharge(table, [1.0] * ICP_CODES)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return table


def read_pump(path):
    """The figures that the pump deck echoed, each once, after a search that did not fail."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    text = path.read_text()
    if printed_value(text, "failed") != 0:
        raise measure.MeasureError(f"{path}: a measure or the null search failed")
    names = ["null_s", "gain_a", "leak_a", "supply_v", "tries",
             *[f"{side}{code}_a" for side in ("up", "down") for code in range(ICP_CODES)]]
    values = {name: printed_value(text, name) for name in names}
    up = [values[f"up{code}_a"] for code in range(ICP_CODES)]
    down = [values[f"down{code}_a"] for code in range(ICP_CODES)]
    if not (all(u > 0 for u in up) and all(d < 0 for d in down)):
        raise measure.MeasureError(f"{path}: the up current must flow out of the pump and the down current in")
    if not values["gain_a"] > 0:
        raise measure.MeasureError(f"{path}: the gain at the null is not positive")
    return {"null_s": values["null_s"], "gain_amps": values["gain_a"], "leak_amps": values["leak_a"],
            "supply_v": values["supply_v"], "pair_runs": int(values["tries"]), "up_amps": up, "down_amps": [-d for d in down],
            "icp_amps": [(u - d) / 2 for u, d in zip(up, down)]}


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


def long_pulses(wave, vdd):
    """Delays and plateau currents of the up pulse of cycle 1 and the down pulse of cycle 4."""
    time = wave["time"]
    reference = measure.crossings(time, wave["v(ref_pfd)"], vdd / 2, "rise")
    feedback = measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    if len(reference) < 5 or len(feedback) < 5:
        raise measure.MeasureError(f"{len(reference)} reference and {len(feedback)} feedback edges, expected 5")
    if not (feedback[1] < reference[1] and reference[4] < feedback[4]):
        raise measure.MeasureError("the long pulses need feedback first in cycle 1 and last in cycle 4")
    up_on, up_off, up_current = pulse_delay(time, wave["i(vsense)"], feedback[1], reference[1], 1)
    down_on, down_off, down_current = pulse_delay(time, wave["i(vsense)"], reference[4], feedback[4], -1)
    return [up_on, up_off, down_on, down_off], [up_current, down_current]


def measure_pump(runs, vctrl, table=False):
    corner = runs.corner
    runs.run("pump", "model_pump", pump_deck(corner, vctrl, table=table))
    figures = read_pump(runs.path("pump_model.txt"))
    wave = measure.read_wrdata(runs.path("pump_long.txt"), ["v(ref_pfd)", "v(fb)", "i(vsense)"])
    delays, currents = long_pulses(wave, figures["supply_v"])
    charges = read_charge_table(runs.path("pump_table.txt")) if table else None
    return {**figures, "delay_s": float(np.mean(delays)), "delays_s": delays, "pulse_amps": currents,
            "charge_table": charges}


# PARAMETERS

def run_folder(corner):
    folder = corner.folder.resolve()
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def lock_fields(filters, poles, pump, vlock):
    """The model's pump, filter and replica figures at the lock voltage."""
    return {
        "icp_amps": pump["icp_amps"],
        "pump_offset_s": pump["null_s"],
        "r_ohm": interpolate({v: f[0] for v, f in filters.items()}, vlock),
        "c1_farad": interpolate({v: f[1] for v, f in filters.items()}, vlock),
        "c2_farad": interpolate({v: f[2] for v, f in filters.items()}, vlock),
        "replica_pole_hz": interpolate(poles, vlock),
        "delay_s": pump["delay_s"],
        "pump_gain": pump["gain_amps"] / pump["icp_amps"][ICP_CODE],
    }


def pump_notes(pump, runs):
    return {"pump_up_amps": pump["up_amps"], "pump_down_amps": pump["down_amps"],
            "pump_pulse_amps": pump["pulse_amps"], "pump_delays_s": pump["delays_s"],
            "pump_gain_amps": pump["gain_amps"], "filter_current_amps": pump["leak_amps"], "cpu_s": runs.cpu}


def measure_parameters(corner, references_hz=(F_REF,)):
    if corner.behavioural:
        raise SimulationError("behavioural stand-ins are not measured for the model")
    runs = Runs(corner)

    corner.progress("model parameters: hold preset")
    vhold, hold_tau = measure_hold(runs)
    corner.progress(f"model parameters: ring tuning, hold preset {vhold:.4f} V")
    bands, kept = measure_tuning(runs, vhold, references_hz)
    band, vlock = pick_lock(bands, vhold, F_REF)
    if vlock is None:
        raise SimulationError(f"no band reaches {8 * F_REF / 1e6:.0f} MHz at the corner")

    corner.progress(f"model parameters: filter, replica and pump at band {band}, vctrl {vlock:.4f} V")
    filters = measure_filter(runs)
    hold_ohm = hold_tau / (interpolate({v: f[1] + f[2] for v, f in filters.items()}, vhold))
    poles = measure_replica(runs)
    pump = measure_pump(runs, vlock)

    notes = {
        "lock_band": band, "lock_vctrl": vlock, "bands_with_every_point": kept,
        "filter_by_vctrl": {f"{v:.2f}": {"r_ohm": r, "c1_farad": c1, "c2_farad": c2}
                            for v, (r, c1, c2) in filters.items()},
        "replica_pole_by_vctrl_hz": {f"{v:.2f}": pole for v, pole in poles.items()},
        **pump_notes(pump, runs),
    }
    return Parameters(
        corner=corner.name,
        source=(f"bench/parameters.py measure_parameters at {corner.name}: block runs of the schematics and "
                f"of the charge pump's extraction in {run_folder(corner)}"),
        vdd=corner.vdd,
        vhold=vhold,
        hold_ohm=hold_ohm,
        bands=bands,
        **lock_fields(filters, poles, pump, vlock),
        notes=notes,
    )



# LOCK POINT ALONE

@dataclass
class LockParameters(Parameters):
    """The loop's parameters at the lock point of one reference. bands holds the kept band's curve
    alone, so the model takes it as band 0."""
    lock_band: int = 0
    lock_vctrl: float = 0.0

    def __post_init__(self):
        if len(self.bands) != 1:
            raise ValueError(f"{len(self.bands)} bands, expected the kept band alone")
        if not 0 <= self.lock_band < BANDS:
            raise ValueError(f"no band {self.lock_band}")
        values = {item.name: getattr(self, item.name) for item in fields(Parameters)}
        Parameters(**{**values, "bands": self.bands * BANDS})


def measure_at_lock(corner, band, vlock, f_lock, relative_gain, table=True):
    """The parameters at a band and lock voltage found elsewhere, as the loop bench's whole loop
    found them: the band's curve at the lock voltage and LOCK_SPAN_V either side, the filter,
    replica pole and pump at the lock voltage, and the pump's charge table. relative_gain is the
    ring's fall of log frequency per volt, for the runs' first guesses."""
    if corner.behavioural:
        raise SimulationError("behavioural stand-ins are not measured for the model")
    runs = Runs(corner)

    corner.progress("model parameters: hold preset")
    vhold, hold_tau = measure_hold(runs)
    corner.progress(f"model parameters: band {band} about vctrl {vlock:.4f} V, filter, replica and pump")
    voltages = [round(vlock + offset, 4) for offset in (-LOCK_SPAN_V, 0.0, LOCK_SPAN_V)]
    points = [(v, f_lock * math.exp(-relative_gain * (v - vlock))) for v in voltages]
    curve = {"vctrl": voltages, "freq_hz": measure_points(runs, band, points, "_lock")}
    filters = measure_filter(runs)
    poles = measure_replica(runs)
    pump = measure_pump(runs, vlock, table=table)
    source = (f"bench/parameters.py measure_at_lock at {corner.name}, band {band} at {vlock:.4f} V: block "
              f"runs of the schematic in {run_folder(corner)}")
    return lock_parameters(corner, runs, source, vhold, hold_tau, band, vlock, curve, filters, poles, pump,
                           charge_table=pump["charge_table"])


def lock_parameters(corner, runs, source, vhold, hold_tau, band, vlock, curve, filters, poles, pump,
                    charge_table=None, notes=None):
    """The model's parameters at one lock point, from the block runs' results."""
    hold_ohm = hold_tau / (interpolate({v: f[1] + f[2] for v, f in filters.items()}, vhold))
    notes = {**(notes or {}), **pump_notes(pump, runs)}
    return LockParameters(
        corner=corner.name,
        source=source,
        vdd=corner.vdd,
        vhold=vhold,
        hold_ohm=hold_ohm,
        bands=[curve],
        **lock_fields(filters, poles, pump, vlock),
        charge_table=charge_table,
        notes=notes,
        lock_band=band,
        lock_vctrl=vlock,
    )


def measure_lock(corner, f_ref=F_REF):
    """The parameters that the model needs at the lock point of one reference: the band rule from
    each band's frequency at the hold preset, the kept band's curve for its gain, and the filter,
    replica pole and pump at the lock voltage. The filter and replica tables are cheap and kept whole."""
    if corner.behavioural:
        raise SimulationError("behavioural stand-ins are not measured for the model")
    runs = Runs(corner)

    corner.progress("lock parameters: hold preset")
    vhold, hold_tau = measure_hold(runs)
    corner.progress(f"lock parameters: each band at the hold preset {vhold:.4f} V, then the kept band")
    band, counts, curve = measure_lock_band(runs, vhold, f_ref)
    vlock = Curve(curve["vctrl"], curve["freq_hz"]).vctrl_for(DIVIDE * f_ref)
    if vlock is None:
        raise SimulationError(f"band {band} cannot reach {DIVIDE * f_ref / 1e6:.0f} MHz at the corner")

    corner.progress(f"lock parameters: filter, replica and pump at band {band}, vctrl {vlock:.4f} V")
    filters = measure_filter(runs)
    poles = measure_replica(runs)
    pump = measure_pump(runs, vlock)
    source = (f"bench/parameters.py measure_lock at {corner.name} for a {f_ref / 1e6:g} MHz reference: block "
              f"runs of the schematic in {run_folder(corner)}")
    return lock_parameters(corner, runs, source, vhold, hold_tau, band, vlock, curve, filters, poles, pump,
                           notes={"counts_at_hold": counts})
