import itertools
import math

from model.loop import Loop, pick_band

COUNT_CYCLES = 64


# LOOP MODEL

class LoopPlant:
    """The loop model with the core's controls applied: pd stops the ring, hold opens the loop.

    The model's Loop takes its band when it is made, so a band change makes a new Loop from the
    present control voltages. Bands change only with hold asserted, where the loop is open.
    """

    def __init__(self, parameters, f_ref, vctrl=None, band=4, icp_code=3):
        self.parameters = parameters
        self.f_ref = f_ref
        start = parameters.vdd if vctrl is None else vctrl
        self.loop = Loop(parameters, f_ref, band, start, icp_code=icp_code)
        self.loop.hold = True
        self.band = band
        self.icp_code = icp_code

    def apply(self, pd, hold, band, icp):
        if band != self.band or icp != self.icp_code:
            old = self.loop
            self.loop = Loop(self.parameters, self.f_ref, band, old.vctrl, vzero=old.vzero, icp_code=icp)
            self.band = band
            self.icp_code = icp
        self.loop.hold = bool(hold)
        self.running = not pd

    def cycle(self, reference=True):
        if not self.running:
            return []
        return self.loop.cycle(reference=reference)

    def feedback_period(self):
        return self.loop.feedback_period()

    @property
    def error_s(self):
        return self.loop.error_s


def hold_counts(parameters, f_ref):
    """fb_clk counts of every band with vctrl at vhold, as the search reads them."""
    counts = {}
    for band in range(8):
        frequency = Loop(parameters, f_ref, band, parameters.vhold).frequency()
        counts[band] = COUNT_CYCLES * frequency / (parameters.divide * f_ref)
    return counts


def allowed_bands(parameters, f_ref):
    """Bands the rule can keep when the counts near the target read up to one edge either side."""
    exact = hold_counts(parameters, f_ref)
    choices = []
    for band in range(8):
        near = math.floor(exact[band])
        choices.append((near - 1, near, near + 1) if 40 <= exact[band] <= 100 else (near,))
    kept = set()
    for trial in itertools.product(*choices):
        if all(a >= b for a, b in zip(trial, trial[1:])):
            try:
                kept.add(pick_band(dict(enumerate(trial))))
            except ValueError:
                pass
    return kept


# FIXED FEEDBACK

class FixedPlant:
    """A feedback at the reference frequency with a fixed edge error (positive: feedback late)."""

    def __init__(self, f_ref, error_s=0.0):
        self.period = 1 / f_ref
        self.error_s = error_s

    def apply(self, pd, hold, band, icp):
        self.running = not pd

    def cycle(self, reference=True):
        if not self.running:
            return []
        return [self.error_s % self.period]

    def feedback_period(self):
        return self.period


# DUTY PATH

class DutyPlant:
    """Duty of clk_out from the trim code, the two-section averager and the swapped comparator.

    shift_pct moves the whole transfer, as an input duty far from 50 % would, and offset_pct is
    the comparator's offset referred to duty. A decision latched less than three comparator
    clocks after the code changed comes out inverted, so a search that reads one goes wrong.
    """

    SECTION_TAU_S = 20e-9
    STEPS = 4
    SETTLE_CYCLES = 3 * 8

    def __init__(self, transfer_pct, f_ref, shift_pct=0.0, offset_pct=0.2):
        self.transfer = list(transfer_pct)
        self.period = 1 / f_ref
        self.shift = shift_pct
        self.offset = offset_pct
        self.first = self.second = 50.0
        self.last_clock = 0
        self.last_code = None
        self.since_change = 0
        self.output = 0
        self.early_decisions = 0

    def duty(self, code):
        return self.transfer[code] + self.shift

    def cycle(self, code, cmp_clk, cmp_swap):
        if code != self.last_code:
            self.since_change = 0
            self.last_code = code
        if cmp_clk and not self.last_clock:
            difference = self.second - 50.0
            decision = int((-difference if cmp_swap else difference) + self.offset > 0)
            if self.since_change < self.SETTLE_CYCLES:
                decision = 1 - decision
                self.early_decisions += 1
            self.output = decision
        self.last_clock = cmp_clk
        self.since_change += 1

        target = self.duty(code)
        decay = math.exp(-self.period / self.STEPS / self.SECTION_TAU_S)
        for _ in range(self.STEPS):
            self.first = target + (self.first - target) * decay
            self.second = self.first + (self.second - self.first) * decay
        return self.output
