import json
import math
from dataclasses import MISSING, asdict, dataclass, fields
from pathlib import Path

import numpy as np

BANDS = 8
ICP_CODES = 4
COUNT_CYCLES = 64
TARGET_COUNT = 64
CLIMB_COUNT_MIN = 56            # a slower band counting under this must climb more than 1.14 times
SUBSTEPS = 32                   # integration steps a reference period, between events
ALIAS_TERMS = 400               # images summed on each side of the sampled open loop


# PARAMETERS

@dataclass
class Parameters:
    corner: str
    source: str                 # the run and generator that made the file
    vdd: float
    vhold: float
    hold_ohm: float             # hold path, vctrl to vhold
    bands: list                 # 8 of {"vctrl": [...], "freq_hz": [...]}, band 0 fastest
    icp_amps: list              # pump current by icp code
    pump_offset_s: float        # feedback-minus-reference time at the pump's null
    r_ohm: float
    c1_farad: float             # at the lock voltage
    c2_farad: float
    replica_pole_hz: float
    delay_s: float              # PFD edge to pump current
    divide: int = 8
    pump_gain: float = 1.0      # pump gain at the null over icp_amps
    charge_table: dict = None   # net charge a reference cycle against the PFD's error, see PumpCharge
    notes: dict = None          # measured extras, never read by the model

    def __post_init__(self):
        if len(self.bands) != BANDS:
            raise ValueError(f"{len(self.bands)} bands, expected {BANDS}")
        if len(self.icp_amps) != ICP_CODES:
            raise ValueError(f"{len(self.icp_amps)} pump currents, expected {ICP_CODES}")
        for band, curve in enumerate(self.bands):
            vctrl = np.asarray(curve["vctrl"], dtype=float)
            freq = np.asarray(curve["freq_hz"], dtype=float)
            if len(vctrl) < 2 or len(vctrl) != len(freq):
                raise ValueError(f"band {band}: tuning curve needs two or more matched points")
            if np.any(np.diff(vctrl) <= 0):
                raise ValueError(f"band {band}: vctrl must rise")
            if np.any(freq <= 0) or np.any(np.diff(freq) >= 0):
                raise ValueError(f"band {band}: frequency must be positive and fall as vctrl rises")
        for name in ("hold_ohm", "r_ohm", "c1_farad", "c2_farad", "replica_pole_hz", "vdd"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if self.delay_s < 0 or self.pump_gain <= 0:
            raise ValueError("delay_s must not be negative and pump_gain must be positive")
        if self.charge_table is not None:
            PumpCharge(self.charge_table, self.icp_amps)

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ValueError(f"{path}: unknown fields {', '.join(sorted(unknown))}")
        needed = {item.name for item in fields(cls) if item.default is MISSING}
        if needed - set(data):
            raise ValueError(f"{path}: missing fields {', '.join(sorted(needed - set(data)))}")
        return cls(**data)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    def icp(self, code):
        return self.icp_amps[code] * self.pump_gain


# PUMP CHARGE

class PumpCharge:
    """Net charge of one reference cycle against the error at the PFD's inputs, from a pump run.

    The table holds the measured points, feedback-minus-reference error_s (rising) and charge_c into
    vctrl, at one icp code. Between points the charge is linear. Past the ends it follows the last
    segment, whose slope is the current of a long pulse on that side. Another code scales the charge
    by the ratio of the DC currents.
    """

    def __init__(self, table, icp_amps):
        try:
            code = int(table["icp_code"])
            errors = np.asarray(table["error_s"], dtype=float)
            charges = np.asarray(table["charge_c"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise ValueError("charge_table needs icp_code, error_s and charge_c") from None
        if not 0 <= code < len(icp_amps):
            raise ValueError(f"charge_table: no icp code {code}")
        if errors.ndim != 1 or len(errors) < 3 or len(errors) != len(charges):
            raise ValueError("charge_table: need three or more matched points")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise ValueError("charge_table: a point is not finite")
        if np.any(np.diff(errors) <= 0):
            raise ValueError("charge_table: errors must rise")
        if np.any(np.diff(charges) >= 0):
            raise ValueError("charge_table: charge must fall as the feedback gets later")
        if not charges[0] > 0 > charges[-1]:
            raise ValueError("charge_table: the points must hold the null")
        self.code = code
        self.icp_amps = icp_amps
        self.errors = errors
        self.charges = charges

    def scale(self, icp_code):
        return self.icp_amps[icp_code] / self.icp_amps[self.code]

    def charge(self, error_s, icp_code):
        e, q = self.errors, self.charges
        if error_s <= e[0]:
            value = q[0] + (error_s - e[0]) * (q[1] - q[0]) / (e[1] - e[0])
        elif error_s >= e[-1]:
            value = q[-1] + (error_s - e[-1]) * (q[-1] - q[-2]) / (e[-1] - e[-2])
        else:
            value = float(np.interp(error_s, e, q))
        return value * self.scale(icp_code)

    def current(self, state, icp_code):
        """Current of a long pulse, up (state +1) or down (state -1), signed as it flows into vctrl."""
        e, q = self.errors, self.charges
        if state == 0:
            return 0.0
        if state > 0:
            slope = (q[1] - q[0]) / (e[1] - e[0])
        else:
            slope = (q[-1] - q[-2]) / (e[-1] - e[-2])
        return -slope * self.scale(icp_code) * state

    def null(self):
        return float(np.interp(0.0, self.charges[::-1], self.errors[::-1]))


# TUNING CURVES

class Curve:
    """Ring frequency of one band against vctrl, a monotone cubic in log frequency."""

    def __init__(self, vctrl, freq_hz):
        self.v = np.asarray(vctrl, dtype=float)
        self.y = np.log(np.asarray(freq_hz, dtype=float))
        h = np.diff(self.v)
        slope = np.diff(self.y) / h
        d = np.empty_like(self.y)
        d[0], d[-1] = slope[0], slope[-1]
        for i in range(1, len(self.v) - 1):
            if slope[i - 1] * slope[i] <= 0:
                d[i] = 0.0
            else:
                w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                d[i] = (w1 + w2) / (w1 / slope[i - 1] + w2 / slope[i])
        self.d = d
        self.h = h

    def _log(self, v):
        if v <= self.v[0]:
            return self.y[0] + self.d[0] * (v - self.v[0]), self.d[0]
        if v >= self.v[-1]:
            return self.y[-1] + self.d[-1] * (v - self.v[-1]), self.d[-1]
        i = min(int(np.searchsorted(self.v, v)) - 1, len(self.v) - 2)
        h = self.h[i]
        t = (v - self.v[i]) / h
        y0, y1, d0, d1 = self.y[i], self.y[i + 1], self.d[i], self.d[i + 1]
        h00, h10, h01, h11 = 2*t**3 - 3*t**2 + 1, t**3 - 2*t**2 + t, -2*t**3 + 3*t**2, t**3 - t**2
        y = h00 * y0 + h10 * h * d0 + h01 * y1 + h11 * h * d1
        dy = ((6*t**2 - 6*t) * y0 + (3*t**2 - 4*t + 1) * h * d0
              + (-6*t**2 + 6*t) * y1 + (3*t**2 - 2*t) * h * d1) / h
        return y, dy

    def frequency(self, v):
        return math.exp(self._log(v)[0])

    def gain(self, v):
        """df/dv in Hz per volt (negative: the ring slows as vctrl rises)."""
        y, dy = self._log(v)
        return math.exp(y) * dy

    def vctrl_for(self, f):
        """vctrl that gives f inside the measured range, or None where the band cannot reach it."""
        target = math.log(f)
        if not self.y[-1] <= target <= self.y[0]:
            return None
        low, high = self.v[0], self.v[-1]
        for _ in range(60):
            middle = (low + high) / 2
            if self._log(middle)[0] > target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def curves(p):
    return [Curve(band["vctrl"], band["freq_hz"]) for band in p.bands]


# BAND RULE

def pick_band(counts):
    """Band kept after the search, from fb_clk counts in 64 reference cycles by band.

    The bracket is the slowest band counting 64 or more and the band below it. The band nearest
    64 is kept (the faster on a tie) unless that is the slower band counting under 56.
    """
    counts = {int(band): int(count) for band, count in counts.items()}
    if not counts:
        raise ValueError("no counts")
    fast = [band for band, count in counts.items() if count >= TARGET_COUNT]
    slow = [band for band, count in counts.items() if count < TARGET_COUNT]
    if not fast:
        return min(counts)
    if not slow:
        return max(counts)
    faster, slower = max(fast), min(slow)
    if slower != faster + 1:
        raise ValueError(f"counts do not bracket the target in adjacent bands: {counts}")
    if counts[slower] < CLIMB_COUNT_MIN:
        return faster
    if abs(counts[slower] - TARGET_COUNT) < abs(counts[faster] - TARGET_COUNT):
        return slower
    return faster


def band_counts(p, f_ref, vctrl=None):
    """Counts that the search reads with vctrl held, floored as a counter reads them."""
    vctrl = p.vhold if vctrl is None else vctrl
    return {band: math.floor(COUNT_CYCLES * curve.frequency(vctrl) / (p.divide * f_ref))
            for band, curve in enumerate(curves(p))}


def lock_point(p, f_ref):
    """Band that the rule picks for f_ref, and the vctrl where it runs on target (None if out of reach)."""
    return pick_lock(p.bands, p.vhold, f_ref, p.divide)


def pick_lock(bands, vhold, f_ref, divide=8):
    """lock_point from tuning curves alone, before the rest of the parameters are known."""
    tuning = [Curve(band["vctrl"], band["freq_hz"]) for band in bands]
    counts = {band: math.floor(COUNT_CYCLES * curve.frequency(vhold) / (divide * f_ref))
              for band, curve in enumerate(tuning)}
    band = pick_band(counts)
    return band, tuning[band].vctrl_for(divide * f_ref)


# TIME-DOMAIN LOOP

class Loop:
    def __init__(self, p, f_ref, band, vctrl, vzero=None, phase_s=0.0, icp_code=1):
        self.p = p
        self.f_ref = f_ref
        self.period = 1 / f_ref
        self.band = band
        self.icp_code = icp_code
        self.table = None if p.charge_table is None else PumpCharge(p.charge_table, p.icp_amps)
        self.curve = curves(p)[band]
        self.vctrl = float(vctrl)
        self.vzero = float(vctrl if vzero is None else vzero)
        self.vring = self.vctrl                 # replica-bias output, as vctrl seen by the ring
        self.hold = False
        self.error_s = None
        self.time = 0.0                          # time of the next reference edge

        # phase_s > 0: the next feedback edge comes phase_s after the first reference edge.
        # phase_s < 0: the feedback edge came first and the PFD is already pumping up.
        fb_rate = self.frequency() / p.divide
        self.pfd = 0                             # +1 up (raises vctrl), -1 down
        self.pump = 0                            # the PFD state as the pump sees it, after the delay
        self.pending = []                        # (time from the next reference edge, pump state)
        self.packets = []                        # (time from the next reference edge, charge)
        self.pulse_start = None                  # PFD edge that opened the pulse now on
        self.last_edge = None                    # last feedback edge, from the next reference edge
        if phase_s >= 0:
            self.phase = 1.0 - phase_s * fb_rate
        else:
            self.phase = -phase_s * fb_rate
            self.last_edge = phase_s
            self.pfd = 1
            self.pulse_start = phase_s
            start = phase_s + p.delay_s
            if start < 0:
                self.pump = 1
                self._inject(self._pump_current() * -start)
            else:
                self.pending.append((start, 1))
        if not 0 <= self.phase <= 1:
            raise ValueError(f"phase_s {phase_s:g} s is more than one feedback period")

    def frequency(self):
        return self.curve.frequency(self.vring)

    def feedback_period(self):
        return self.p.divide / self.frequency()

    def _pump_current(self):
        if self.table is None:
            return self.pump * self.p.icp(self.icp_code)
        return self.table.current(self.pump, self.icp_code)

    def _inject(self, charge):
        # a short pulse lands on C2 first
        self.vctrl += charge / self.p.c2_farad

    def _advance(self, dt, current):
        p = self.p
        start = self.vctrl
        if self.hold:
            total = p.c1_farad + p.c2_farad
            self.vctrl = p.vhold + (self.vctrl - p.vhold) * math.exp(-dt / (p.hold_ohm * total))
            self.vzero = self.vctrl
        else:
            total = p.c1_farad + p.c2_farad
            tau = p.r_ohm * p.c1_farad * p.c2_farad / total
            charge = p.c1_farad * self.vzero + p.c2_farad * self.vctrl + current * dt
            decay = math.exp(-dt / tau)
            across = (self.vctrl - self.vzero) * decay + current * p.r_ohm * p.c1_farad / total * (1 - decay)
            self.vzero = (charge - p.c2_farad * across) / total
            self.vctrl = self.vzero + across
        middle = (start + self.vctrl) / 2
        f_before = self.frequency()
        self.vring = middle + (self.vring - middle) * math.exp(-dt * 2 * math.pi * p.replica_pole_hz)
        return dt * (f_before + self.frequency()) / 2 / p.divide

    def _pfd_event(self, source, at):
        before = self.pfd
        if source == "ref":
            self.pfd = 0 if self.pfd == 1 else -1
        else:
            self.pfd = 0 if self.pfd == -1 else 1
        self.pending.append((at + self.p.delay_s, self.pfd))
        self.pending.sort()

        # With a measured charge table the pulse runs at the table's long-pulse current, and its
        # end trues the cycle's charge up to the table's, which also carries the pump's null.
        if before == 0 and self.pfd != 0:
            self.pulse_start = at
        elif before != 0 and self.pfd == 0 and self.table is not None and not self.hold:
            width = at - self.pulse_start
            error = width if before < 0 else -width
            delivered = self.table.current(before, self.icp_code) * width
            self.packets.append((at + self.p.delay_s, self.table.charge(error, self.icp_code) - delivered))
            self.packets.sort()

    def cycle(self, reference=True):
        p = self.p
        period = self.period
        edges = []

        if reference:
            self._pfd_event("ref", 0.0)
            if not self.hold and self.table is None:
                self._inject(p.icp(self.icp_code) * p.pump_offset_s)

        t = 0.0
        while t < period:
            while self.pending and self.pending[0][0] <= t:
                self.pump = self.pending.pop(0)[1]
            while self.packets and self.packets[0][0] <= t:
                self._inject(self.packets.pop(0)[1])
            stop = min([period] + [events[0][0] for events in (self.pending, self.packets) if events])
            dt = min(stop - t, period / SUBSTEPS)
            current = 0.0 if self.hold else self._pump_current()
            saved = (self.vctrl, self.vzero, self.vring)
            gained = self._advance(dt, current)
            if self.phase + gained >= 1.0:
                self.vctrl, self.vzero, self.vring = saved
                dt *= (1.0 - self.phase) / gained
                self._advance(dt, current)
                t += dt
                self.phase = 0.0
                edges.append(t)
                self._pfd_event("fb", t)
            else:
                self.phase += gained
                t += dt

        # error of this period's reference edge: the nearest feedback edge either side
        if reference:
            candidates = ([self.last_edge] if self.last_edge is not None else []) + edges[:1]
            self.error_s = min(candidates, key=abs) if candidates else None
        else:
            self.error_s = None
        if edges:
            self.last_edge = edges[-1] - period
        elif self.last_edge is not None:
            self.last_edge -= period
        self.pending = [(at - period, state) for at, state in self.pending]
        self.packets = [(at - period, charge) for at, charge in self.packets]
        if self.pulse_start is not None:
            self.pulse_start -= period
        self.time += period
        return edges


# PHASE STEP

def correction_sequence(p, f_ref, band, vctrl, error_s, cycles=50, vzero=None, icp_code=1):
    """Per-cycle errors e[k], feedback less reference, of the loop started from a measured state.

    The first feedback edge comes error_s after the first reference edge (before it where
    negative). vctrl and vzero are the filter's two nodes; vzero defaults to vctrl. With vctrl None
    the loop starts where the model's own band runs at divide times f_ref, so that a small error
    in the measured tuning curve does not enter as a frequency step.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least one")
    if vctrl is None:
        vctrl = curves(p)[band].vctrl_for(p.divide * f_ref)
        if vctrl is None:
            raise ValueError(f"band {band} does not reach {p.divide * f_ref / 1e6:g} MHz")
    loop = Loop(p, f_ref, band, vctrl, vzero=vzero, phase_s=error_s, icp_code=icp_code)
    errors = []
    for k in range(cycles):
        loop.cycle()
        if loop.error_s is None:
            raise ValueError(f"no feedback edge near reference edge {k}")
        errors.append(loop.error_s)
    return np.array(errors)


# SAMPLED OPEN LOOP

def filter_impedance(p, s):
    total = p.c1_farad + p.c2_farad
    series = p.c1_farad * p.c2_farad / total
    return (1 + s * p.r_ohm * p.c1_farad) / (s * total * (1 + s * p.r_ohm * series))


def continuous_loop(p, f_ref, gain_hz_per_v, s, icp_code=1):
    """Feedback time shift per second of error, before sampling."""
    ring = abs(gain_hz_per_v) / (p.divide * f_ref) / s
    replica = 1 / (1 + s / (2 * math.pi * p.replica_pole_hz))
    return p.icp(icp_code) * filter_impedance(p, s) * ring * replica * np.exp(-s * p.delay_s)


def open_loop(p, f_ref, band, vctrl, freqs_hz, icp_code=1):
    """Sampled open-loop gain: the PFD turns each period's error into one charge packet."""
    gain = curves(p)[band].gain(vctrl)
    freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    k = np.arange(-ALIAS_TERMS, ALIAS_TERMS + 1)
    s = 2j * math.pi * (freqs[:, None] + k[None, :] * f_ref)
    return f_ref * continuous_loop(p, f_ref, gain, s, icp_code).sum(axis=1)


def loop_figures(p, f_ref, band, vctrl, icp_code=1, points=4000):
    """Closed-loop -3 dB bandwidth of the phase transfer and phase margin of the sampled loop."""
    freqs = np.logspace(math.log10(f_ref) - 5, math.log10(f_ref / 2) - 1e-6, points)
    loop = open_loop(p, f_ref, band, vctrl, freqs, icp_code)
    closed = np.abs(loop / (1 + loop))

    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB point of the closed loop below half the reference")
    i = below[0]
    bandwidth = _interpolate_log(freqs, 20 * np.log10(closed), i, -10 * math.log10(2))

    magnitude = np.abs(loop)
    crossing = np.nonzero(magnitude < 1)[0]
    if len(crossing) == 0 or crossing[0] == 0:
        raise ValueError("no crossover below half the reference")
    j = crossing[0]
    crossover = _interpolate_log(freqs, 20 * np.log10(magnitude), j, 0.0)
    at_crossover = open_loop(p, f_ref, band, vctrl, [crossover], icp_code)[0]
    phase = math.degrees(float(np.angle(at_crossover)))
    margin = 180 + (phase - 360 if phase > 0 else phase)
    return {"bandwidth_hz": bandwidth, "phase_margin_deg": margin, "crossover_hz": crossover,
            "gain_hz_per_v": float(curves(p)[band].gain(vctrl))}


def _interpolate_log(freqs, values, i, level):
    f0, f1 = math.log(freqs[i - 1]), math.log(freqs[i])
    v0, v1 = values[i - 1], values[i]
    return math.exp(f0 + (level - v0) / (v1 - v0) * (f1 - f0))


# REFERENCE SPUR

def ref_spur_rejection_db(p, f_ref, band, vctrl, icp_code=1):
    """Carrier over the first reference sideband, with the pump's offset charge taken as a
    packet each period that leaks back evenly, the worst shape for its fundamental."""
    charge = p.icp(icp_code) * abs(p.pump_offset_s)
    if charge <= 0:
        raise ValueError("no offset charge to make a spur from")
    s = 2j * math.pi * f_ref
    replica = 1 / (1 + s / (2 * math.pi * p.replica_pole_hz))
    ripple = 2 * charge * f_ref * abs(filter_impedance(p, s) * replica)
    deviation = abs(curves(p)[band].gain(vctrl)) * ripple
    return -20 * math.log10(deviation / (2 * f_ref))


# EVERY REFERENCE

def sweep(p, references_hz, icp_code=1):
    """Lock point and loop figures at each reference, with out-of-reach points listed."""
    rows = []
    for f_ref in references_hz:
        band, vctrl = lock_point(p, f_ref)
        row = {"f_ref_hz": f_ref, "band": band, "vctrl": vctrl}
        if vctrl is not None:
            row.update(loop_figures(p, f_ref, band, vctrl, icp_code))
        rows.append(row)
    return rows
