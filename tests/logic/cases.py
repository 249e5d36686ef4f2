import dataclasses
import functools
import json
import math
import os
import tempfile
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from model.loop import Loop, Parameters, pick_band
from tests.logic.bench import (AUTO_BAND, AUTO_DUTY, BAND, CAL_FAIL, COUNT, CTRL, CTRL_RESET, DUTY,
                               DUTY_DONE, DUTY_FAIL, ENABLE, ICP, LOCK, LOCK_TIMEOUT, LOST_LOCK, READY,
                               RELOCK, STATUS, Bench)
from tests.logic.plant import DutyPlant, FixedPlant, LoopPlant, allowed_bands

ROOT = Path(__file__).resolve().parents[2]
FIXTURES = ROOT / "tests" / "fixtures"
DUTY_FIXTURE = FIXTURES / "duty_tt.json"
LOOP_CASES = ROOT / "tests" / "cases"      # written by make model-params from the model bench

HOLD_CYCLES = 128          # the sequencer's hold before the first count
TIMEOUT_CYCLES = 2048      # the sequencer's lock time-out
WINDOW_CYCLES = 72         # a lock window with its handshake, a little over
SEARCH_CYCLES = 4 * 80
RELEASE_CYCLES = 3         # the reset synchroniser's delay, before the first register write
LOCK_LIMIT = HOLD_CYCLES + SEARCH_CYCLES + 2 * (TIMEOUT_CYCLES + HOLD_CYCLES) + 200
BIT_CYCLES = 40            # one bit of the duty search
DUTY_CYCLES = 6 * BIT_CYCLES + 8
READY_LIMIT = LOCK_LIMIT + DUTY_CYCLES

CASES = []


# RESULTS

def write_result(result):
    line = json.dumps(result)
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as results:
            results.write(line + "\n")
    cocotb.log.info(line)


def record(name, passed, reason=""):
    write_result({"case": name, "pass": bool(passed), "reason": reason})


def case(function):
    """A named bench case. An exception is recorded as a miss of that case."""
    CASES.append(function.__name__)

    @functools.wraps(function)
    async def wrapper(dut):
        try:
            await function(dut)
        except Exception as error:
            record(function.__name__, False, f"{type(error).__name__}: {error}")

    wrapper.__qualname__ = function.__name__
    return cocotb.test()(wrapper)


def fixture(corner):
    """Measured loop parameters of a corner."""
    return Parameters.load(LOOP_CASES / f"loop_{corner}.json")


def duty_transfer():
    return json.loads(DUTY_FIXTURE.read_text())["duty_pct"]


def megahertz(f_ref):
    return f"{f_ref / 1e6:.2f}MHz"


# RESET
# This test runs first, while every flop still holds its power-up X.

OUTPUTS = ("pd", "hold", "band", "icp", "code", "cmp_clk", "cmp_swap", "lock", "ready")
FB_DOMAIN = ("fb_count", "fb_busy")


def unknown(dut, names, found):
    for name in names:
        handle = getattr(dut, name) if name in OUTPUTS else getattr(dut.dut, name)
        if not handle.value.is_resolvable:
            found.add(name)


@cocotb.test()
async def reset_outputs(dut):
    """Outputs after an asynchronous reset with no clock, then with the reference but no fb_clk."""
    found = set()
    dut.rst_n.value = 0
    await Timer(1, "ns")
    unknown(dut, OUTPUTS + FB_DOMAIN, found)
    for address in range(8):
        dut.reg_addr.value = address
        await Timer(1, "ns")
        if not dut.reg_rdata.value.is_resolvable:
            found.add(f"reg_rdata at {address}")

    dut.rst_n.value = 1
    for _ in range(8):
        dut.ref_clk.value = 1
        await Timer(5, "ns")
        dut.ref_clk.value = 0
        await Timer(5, "ns")
    unknown(dut, OUTPUTS + FB_DOMAIN, found)
    for address in range(8):
        dut.reg_addr.value = address
        await Timer(1, "ns")
        if not dut.reg_rdata.value.is_resolvable:
            found.add(f"reg_rdata at {address} after release")
    write_result({"unknown_outputs": len(found), "names": sorted(found)})


# LOCK RUNS

async def lock_run(dut, parameters, f_ref, vctrl=None, limit=LOCK_LIMIT):
    bench = Bench(dut, f_ref, LoopPlant(parameters, f_ref, vctrl=vctrl))
    await bench.reset()
    await bench.run(limit, until=lambda out: out.lock or out.status & CAL_FAIL)
    return bench


def judge_lock(bench, parameters, f_ref):
    """Reasons against a run that should have locked, and a line on the run."""
    out = bench.out
    problems = []
    if out.status & CAL_FAIL:
        problems.append("cal_fail set")
    if not out.lock:
        problems.append(f"no lock after {bench.cycle} cycles")
    allowed = allowed_bands(parameters, f_ref)
    if out.band not in allowed:
        problems.append(f"band {out.band} kept where the rule allows {sorted(allowed)}")
    if not bench.count_holds or bench.count_holds[0] < HOLD_CYCLES:
        first = bench.count_holds[0] if bench.count_holds else 0
        problems.append(f"first count after {first} cycles of hold, under {HOLD_CYCLES}")
    detail = f"band {out.band}"
    if out.lock:
        detail += f", lock at {bench.lock_time(bench.cycle) * 1e6:.2f} us"
    return problems, detail


async def lock_case(dut, name, parameters, f_ref, vctrl=None, keep_cycles=0):
    bench = await lock_run(dut, parameters, f_ref, vctrl=vctrl)
    problems, detail = judge_lock(bench, parameters, f_ref)
    if not problems and keep_cycles:
        dropped = await bench.run(keep_cycles, until=lambda out: not out.lock)
        if dropped is not None:
            problems.append(f"lock dropped at cycle {dropped}")
    record(name, not problems, "; ".join(problems) or detail)
    return bench


def band_edges(parameters, low=50e6, high=100e6):
    """References where the kept band changes, found on a fine grid and bisected."""
    hold_frequency = [Loop(parameters, low, band, parameters.vhold).frequency() for band in range(8)]

    def kept(f_ref):
        return pick_band({band: math.floor(64 * f / (parameters.divide * f_ref))
                          for band, f in enumerate(hold_frequency)})

    steps = 2000
    grid = [low * (high / low) ** (i / steps) for i in range(steps + 1)]
    edges = []
    for a, b in zip(grid, grid[1:]):
        if kept(a) != kept(b):
            for _ in range(30):
                middle = (a + b) / 2
                a, b = (middle, b) if kept(middle) == kept(a) else (a, middle)
            edges.append((a + b) / 2)
    return edges


def sweep_references(parameters):
    points = [50e6, 100e6]
    for edge in band_edges(parameters):
        points += [edge * 0.997, edge, edge * 1.003]
    return sorted(f for f in points if 50e6 <= f <= 100e6)


# COLD START AND BAND SWEEP

def cold_start_case(corner, f_ref):
    async def run(dut):
        parameters = fixture(corner)
        await lock_case(dut, f"cold_start_{corner}_{f_ref / 1e6:.0f}MHz", parameters, f_ref, keep_cycles=150)
    run.__name__ = f"cold_start_{corner}_{f_ref / 1e6:.0f}MHz"
    return run


def sweep_case(corner):
    async def run(dut):
        parameters = fixture(corner)
        for f_ref in sweep_references(parameters):
            await lock_case(dut, f"band_sweep_{corner}_{megahertz(f_ref)}", parameters, f_ref)
    run.__name__ = f"band_sweep_{corner}"
    return run


def corner_names():
    """Corners with fixtures, known before the simulator starts so every case is named."""
    names = {path.stem[len("loop_"):] for path in LOOP_CASES.glob("loop_*.json")}
    return sorted(names | {"tt", "ss_hot", "ff_cold"})


for _corner in corner_names():
    for _f_ref in (50e6, 100e6):
        globals()[f"cold_start_{_corner}_{_f_ref / 1e6:.0f}MHz"] = case(cold_start_case(_corner, _f_ref))
    globals()[f"band_sweep_{_corner}"] = case(sweep_case(_corner))


# REFERENCES OUT OF REACH

async def unreachable(dut, name, f_ref):
    parameters = fixture("tt")
    bench = Bench(dut, f_ref, LoopPlant(parameters, f_ref))
    await bench.reset()
    failed = await bench.run(LOCK_LIMIT, until=lambda out: out.status & CAL_FAIL)
    locked = await bench.run(4 * WINDOW_CYCLES, until=lambda out: out.lock)
    problems = []
    if failed is None:
        problems.append(f"cal_fail not set after {LOCK_LIMIT} cycles")
    if locked is not None or bench.out.lock:
        problems.append("lock asserted")
    detail = f"cal_fail at {failed} cycles, band {bench.out.band}" if failed else ""
    record(name, not problems, "; ".join(problems) or detail)


# At tt band 7 reaches down to 34 MHz and band 0 up to 2.01 GHz over 0.5 to 1.3 V.

@case
async def unreachable_reference_3MHz(dut):
    await unreachable(dut, "unreachable_reference_3MHz", 3e6)


@case
async def unreachable_reference_300MHz(dut):
    await unreachable(dut, "unreachable_reference_300MHz", 300e6)


# LOCK TIME-OUT

def reach_limited(corner, slower, faster=None):
    """Loop parameters in which band slower cannot speed up from hold and, where given, band faster
    cannot slow down from it, as where a band's reach falls short of its measured curve."""
    data = json.loads((LOOP_CASES / f"loop_{corner}.json").read_text())
    parameters = Parameters.load(LOOP_CASES / f"loop_{corner}.json")
    vhold = parameters.vhold
    for band, stops_below in ((slower, True), (faster, False)):
        if band is None:
            continue
        curve = data["bands"][band]
        at_hold = Loop(parameters, 50e6, band, vhold).frequency()
        flat = [v < vhold if stops_below else v > vhold for v in curve["vctrl"]]
        curve["freq_hz"] = [at_hold * (1 - 0.01 * (v - vhold)) if level else f
                            for v, f, level in zip(curve["vctrl"], curve["freq_hz"], flat)]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "parameters.json"
        path.write_text(json.dumps(data))
        return Parameters.load(path)


def slower_band_reference(parameters):
    """A reference from 50 to 100 MHz at which the rule keeps the slower band of its bracket."""
    for band in range(1, 8):
        f_ref = Loop(parameters, 50e6, band, parameters.vhold).frequency() / parameters.divide * 64 / 59.5
        counts = {b: math.floor(64 * Loop(parameters, f_ref, b, parameters.vhold).frequency()
                                / (parameters.divide * f_ref)) for b in range(8)}
        if 50e6 <= f_ref <= 100e6 and pick_band(counts) == band and counts[band - 1] >= 64:
            return f_ref, band
    raise ValueError("no reference from 50 to 100 MHz keeps the slower band of its bracket")


@case
async def lock_timeout_retry(dut):
    f_ref, band = slower_band_reference(fixture("tt"))
    parameters = reach_limited("tt", band)
    bench = Bench(dut, f_ref, LoopPlant(parameters, f_ref))
    await bench.reset()
    await bench.run(LOCK_LIMIT, until=lambda out: out.lock or out.status & CAL_FAIL)
    problems = []
    if not bench.out.lock:
        problems.append(f"no lock after {bench.cycle} cycles")
    if bench.out.status & CAL_FAIL:
        problems.append("cal_fail set")
    if bench.out.band != band - 1:
        problems.append(f"band {bench.out.band}, the faster band {band - 1} should be tried after band {band}")
    if len(bench.count_holds) < 4 or bench.cycle < HOLD_CYCLES + TIMEOUT_CYCLES:
        problems.append("locked before any time-out")
    record("lock_timeout_retry", not problems, "; ".join(problems) or
           f"{megahertz(f_ref)}, band {band} cannot climb, lock on band {band - 1} at "
           f"{bench.lock_time(bench.cycle) * 1e6:.2f} us")


@case
async def lock_timeout_cal_fail(dut):
    f_ref, band = slower_band_reference(fixture("tt"))
    parameters = reach_limited("tt", band, band - 1)
    bench = Bench(dut, f_ref, LoopPlant(parameters, f_ref))
    await bench.reset()
    failed = await bench.run(LOCK_LIMIT, until=lambda out: out.lock or out.status & CAL_FAIL)
    problems = []
    if bench.out.lock:
        problems.append("lock asserted")
    if not bench.out.status & CAL_FAIL:
        problems.append(f"cal_fail not set after {bench.cycle} cycles")
    elif failed < HOLD_CYCLES + 2 * TIMEOUT_CYCLES:
        problems.append(f"cal_fail at cycle {failed}, before both bands had timed out")
    record("lock_timeout_cal_fail", not problems, "; ".join(problems) or
           f"{megahertz(f_ref)}, bands {band} and {band - 1} cannot reach, cal_fail at cycle {failed}")


# CONTROL VOLTAGE AT A RAIL

async def rail_start(dut, name, vctrl):
    # A count taken before vctrl has come from the rail to vhold reads the ring fast or slow, and
    # at 84 MHz that is enough to clear the wrong bit of the search.
    parameters = fixture("tt")
    await lock_case(dut, name, parameters, 84e6, vctrl=parameters.vdd if vctrl is None else vctrl)


@case
async def vctrl_start_0V(dut):
    await rail_start(dut, "vctrl_start_0V", 0.0)


@case
async def vctrl_start_vdd(dut):
    await rail_start(dut, "vctrl_start_vdd", None)


# LOCK DETECTION

async def fixed_run(dut, f_ref, error_s, cycles, glitch=None, skip=None, until=None):
    """The band override and a feedback with a fixed edge error, so the detector alone is judged."""
    bench = Bench(dut, f_ref, FixedPlant(f_ref, error_s))
    if glitch:
        bench.glitch = glitch
    if skip:
        bench.skip = skip
    await bench.reset()
    await bench.run(RELEASE_CYCLES)
    await bench.write(CTRL, ENABLE | AUTO_DUTY)
    at = await bench.run(cycles, until=until)
    return bench, at


LOCK_WAIT = HOLD_CYCLES + 6 * WINDOW_CYCLES
NO_LOCK_WAIT = HOLD_CYCLES + 10 * WINDOW_CYCLES


def phase_case(name, error_periods=None, error_s=None, locks=True):
    async def run(dut):
        f_ref = 100e6
        error = error_s if error_s is not None else error_periods / f_ref
        bench, at = await fixed_run(dut, f_ref, error, LOCK_WAIT if locks else NO_LOCK_WAIT,
                                    until=lambda out: out.lock)
        if locks:
            passed = at is not None
            reason = f"lock at cycle {at}" if passed else f"no lock in {LOCK_WAIT} cycles"
        else:
            passed = at is None
            reason = f"no lock in {NO_LOCK_WAIT} cycles" if passed else f"lock asserted at cycle {at}"
        record(name, passed, f"feedback {error * 1e12:+.0f} ps: {reason}")
    run.__name__ = name
    return case(run)


phase_lead_10ps = phase_case("phase_lead_10ps", error_s=-10e-12)
phase_lag_10ps = phase_case("phase_lag_10ps", error_s=10e-12)
phase_lead_40ps = phase_case("phase_lead_40ps", error_s=-40e-12)
phase_lag_40ps = phase_case("phase_lag_40ps", error_s=40e-12)
phase_lead_eighth = phase_case("phase_lead_eighth", error_periods=-1 / 8)
phase_lag_eighth = phase_case("phase_lag_eighth", error_periods=1 / 8)
phase_lead_three_eighths = phase_case("phase_lead_three_eighths", error_periods=-3 / 8, locks=False)
phase_lag_three_eighths = phase_case("phase_lag_three_eighths", error_periods=3 / 8, locks=False)


def count_case(name, extra, locks):
    """extra fb_clk edges in every 64 reference cycles: glitches in the low half of fb_clk, or
    missing edges where fb_quad still toggles."""
    async def run(dut):
        f_ref = 100e6
        spacing = 64 // abs(extra)
        period = 1 / f_ref
        glitch = (lambda cycle: 0.75 * period if cycle % spacing == 0 else None) if extra > 0 else None
        skip = (lambda cycle: cycle % spacing == 0) if extra < 0 else None
        bench, at = await fixed_run(dut, f_ref, 0.0, LOCK_WAIT if locks else NO_LOCK_WAIT, glitch=glitch, skip=skip,
                                    until=lambda out: out.lock)
        count = await bench.read(COUNT)
        if locks:
            passed = at is not None
            reason = f"lock at cycle {at}" if passed else "no lock"
        else:
            passed = at is None
            reason = "no lock" if passed else f"lock asserted at cycle {at}"
        record(name, passed, f"count {count}: {reason}")
    run.__name__ = name
    return case(run)


count_65_locks = count_case("count_65_locks", 1, True)
count_66_no_lock = count_case("count_66_no_lock", 2, False)
count_63_locks = count_case("count_63_locks", -1, True)
count_62_no_lock = count_case("count_62_no_lock", -2, False)


async def locked_fixed(dut, missed_windows):
    """Lock on a clean feedback, then three glitches in each of the next missed_windows windows."""
    f_ref = 100e6
    period = 1 / f_ref
    targets = set()
    holder = {}

    def glitch(cycle):
        bench = holder["bench"]
        if len(bench.count_holds) - 1 in targets and bench.counting:
            offset = cycle - bench.window_opened
            if offset in (10, 20, 30):
                return 0.75 * period
        return None

    bench = Bench(dut, f_ref, FixedPlant(f_ref, 0.0))
    holder["bench"] = bench
    bench.glitch = glitch
    await bench.reset()
    await bench.run(RELEASE_CYCLES)
    await bench.write(CTRL, ENABLE | AUTO_DUTY)
    at = await bench.run(LOCK_WAIT, until=lambda out: out.lock)
    if at is None:
        return bench, "no lock before the disturbance"
    opened = len(bench.count_holds)
    targets.update(range(opened, opened + missed_windows))
    dropped = await bench.run((missed_windows + 3) * WINDOW_CYCLES, until=lambda out: not out.lock)
    return bench, dropped


@case
async def single_missed_window_keeps_lock(dut):
    bench, dropped = await locked_fixed(dut, 1)
    if isinstance(dropped, str):
        record("single_missed_window_keeps_lock", False, dropped)
        return
    record("single_missed_window_keeps_lock", dropped is None and not bench.out.status & LOST_LOCK,
           "lock kept" if dropped is None else f"lock dropped at cycle {dropped}")


@case
async def two_missed_windows_lose_lock(dut):
    bench, dropped = await locked_fixed(dut, 2)
    if isinstance(dropped, str):
        record("two_missed_windows_lose_lock", False, dropped)
        return
    await bench.run(2)
    problems = []
    if dropped is None:
        problems.append("lock kept through two missed windows")
    if not bench.out.status & LOST_LOCK:
        problems.append("lost_lock not set")
    record("two_missed_windows_lose_lock", not problems, "; ".join(problems) or f"lock dropped at cycle {dropped}")


# REFERENCE DROPOUT

DROPOUT_CYCLES = 200


@case
async def reference_dropout(dut):
    parameters = fixture("tt")
    f_ref = 100e6
    bench = Bench(dut, f_ref, LoopPlant(parameters, f_ref))
    await bench.reset()
    await bench.run(LOCK_LIMIT, until=lambda out: out.lock or out.status & CAL_FAIL)
    if not bench.out.lock:
        record("reference_dropout", False, f"no lock before the dropout after {bench.cycle} cycles")
        return
    await bench.run(WINDOW_CYCLES)

    problems = []
    start = bench.cycle + 2
    bench.dropout = range(start, start + DROPOUT_CYCLES)
    lost = await bench.run(DROPOUT_CYCLES + 6 * WINDOW_CYCLES, until=lambda out: not out.lock)
    await bench.run(2)
    if lost is None:
        problems.append("lock kept through the dropout")
    if not bench.out.status & LOST_LOCK:
        problems.append("lost_lock not set")

    # The loop settles again by itself, but lock must wait for CTRL.relock.
    early = await bench.run(12 * WINDOW_CYCLES, until=lambda out: out.lock)
    settled_ps = abs(bench.plant.error_s or 0.0) * 1e12
    if early is not None:
        problems.append(f"lock asserted at cycle {early} without CTRL.relock")
    if not bench.out.status & LOST_LOCK:
        problems.append("lost_lock cleared by itself")

    opened = len(bench.count_holds)
    await bench.write(CTRL, CTRL_RESET | RELOCK)
    relocked = await bench.run(LOCK_LIMIT, until=lambda out: out.lock or out.status & CAL_FAIL)
    await bench.run(2)
    if relocked is None or not bench.out.lock:
        problems.append("no lock after CTRL.relock")
    holds = bench.count_holds[opened:]
    if not holds or holds[0] < HOLD_CYCLES:
        problems.append(f"relock counted after {holds[0] if holds else 0} cycles of hold, under {HOLD_CYCLES}")
    if not bench.out.status & LOST_LOCK:
        problems.append("lost_lock not sticky through the relock")
    await bench.write(STATUS, LOST_LOCK)
    await bench.run(2)
    if bench.out.status & LOST_LOCK:
        problems.append("lost_lock not cleared by writing 1")

    record("reference_dropout", not problems, "; ".join(problems) or
           f"{DROPOUT_CYCLES} cycles without reference, lock dropped at cycle {lost}, "
           f"loop error {settled_ps:.0f} ps with lock held low, relocked at cycle {relocked}")


# DUTY SEARCH

async def duty_run(dut, shift_pct):
    f_ref = 100e6
    duty = DutyPlant(duty_transfer(), f_ref, shift_pct=shift_pct)
    bench = Bench(dut, f_ref, FixedPlant(f_ref), duty=duty)
    await bench.reset()
    await bench.run(RELEASE_CYCLES)
    await bench.write(CTRL, ENABLE | AUTO_DUTY)
    await bench.run(LOCK_WAIT, until=lambda out: out.lock)
    await bench.run(6 * 48, until=lambda out: out.status & DUTY_DONE)
    await bench.run(2)
    return bench, duty


@case
async def duty_search_tt(dut):
    bench, duty = await duty_run(dut, 0.0)
    code = bench.out.code
    duties = [duty.duty(c) for c in range(64)]
    best = min(range(64), key=lambda c: abs(duties[c] - 50))
    problems = []
    if not bench.out.status & DUTY_DONE:
        problems.append("duty_done not set")
    if bench.out.status & DUTY_FAIL:
        problems.append("duty_fail set")
    if abs(code - best) > 1:
        problems.append(f"code {code} ({duties[code]:.2f} %), the nearest to 50 % is {best}")
    record("duty_search_tt", not problems, "; ".join(problems) or
           f"code {code}, {duties[code]:.2f} % (nearest code {best}, comparator offset {duty.offset} %)")


async def duty_fail_case(dut, name, shift_pct, end_code):
    bench, duty = await duty_run(dut, shift_pct)
    problems = []
    if not bench.out.status & DUTY_DONE:
        problems.append("duty_done not set")
    if not bench.out.status & DUTY_FAIL:
        problems.append("duty_fail not set")
    if bench.out.code != end_code:
        problems.append(f"search ended at code {bench.out.code}")
    record(name, not problems, "; ".join(problems) or f"transfer moved {shift_pct:+.0f} %, code {bench.out.code}")


@case
async def duty_fail_code0(dut):
    await duty_fail_case(dut, "duty_fail_code0", 20.0, 0)


@case
async def duty_fail_code63(dut):
    await duty_fail_case(dut, "duty_fail_code63", -15.0, 63)


# HOLD PRESET OFF ITS VALUE
# One preset diode has a threshold sigma of about 14 mV, so the lock time is also run with the
# preset 20 mV low and 20 mV high.

LOCK_TIME_LIMIT_S = 20e-6
PRESET_SHIFT_V = 0.020


def preset_case(corner, shift_v):
    side = "low" if shift_v < 0 else "high"
    name = f"lock_time_preset_{side}_{corner}"

    async def run(dut):
        parameters = fixture(corner)
        parameters = dataclasses.replace(parameters, vhold=parameters.vhold + shift_v)
        f_ref = 50e6
        bench = await lock_run(dut, parameters, f_ref)
        problems, detail = judge_lock(bench, parameters, f_ref)
        if bench.out.lock and bench.lock_time(bench.cycle) > LOCK_TIME_LIMIT_S:
            problems.append(f"lock at {bench.lock_time(bench.cycle) * 1e6:.2f} us, over "
                            f"{LOCK_TIME_LIMIT_S * 1e6:.0f} us")
        record(name, not problems, "; ".join(problems) or
               f"preset {parameters.vhold:.4f} V, {detail}")
    run.__name__ = name
    return run


for _corner in ("tt", "ss_hot", "ff_cold"):
    for _shift in (-PRESET_SHIFT_V, PRESET_SHIFT_V):
        _run = preset_case(_corner, _shift)
        globals()[_run.__name__] = case(_run)


# MANUAL BAND OUT OF REACH
# Band 7 is set by hand at 100 MHz with its curve held flat below hold, as where the pump runs
# out of compliance, so it cannot make 800 MHz. The model's curve alone would carry on rising to
# 0 V. The time-out must report the band and leave it alone.

MANUAL_BAND = 7


def manual_band_case(corner):
    name = f"manual_band_out_of_reach_{corner}"

    async def run(dut):
        parameters = reach_limited(corner, MANUAL_BAND)
        f_ref = 100e6
        bench = Bench(dut, f_ref, LoopPlant(parameters, f_ref))
        bands = set()
        locked = []

        def watch(out):
            bands.add(out.band)
            if out.lock:
                locked.append(bench.cycle)
            return False

        await bench.reset()
        await bench.run(RELEASE_CYCLES)
        await bench.write(BAND, MANUAL_BAND)
        await bench.write(CTRL, ENABLE | AUTO_DUTY)
        await bench.run(2)
        flagged = await bench.run(HOLD_CYCLES + TIMEOUT_CYCLES + 200,
                                  until=lambda out: watch(out) or out.status & LOCK_TIMEOUT)
        await bench.run(4 * WINDOW_CYCLES, until=watch)
        problems = []
        if flagged is None:
            problems.append(f"lock time-out not flagged after {bench.cycle} cycles")
        elif flagged < HOLD_CYCLES + TIMEOUT_CYCLES:
            problems.append(f"lock time-out flagged at cycle {flagged}, before the time-out")
        if locked:
            problems.append(f"lock asserted at cycle {locked[0]}")
        if bands != {MANUAL_BAND}:
            problems.append(f"bands {sorted(bands)} driven with band {MANUAL_BAND} set by hand")
        if bench.out.status & CAL_FAIL:
            problems.append("cal_fail set in manual band mode")
        record(name, not problems, "; ".join(problems) or
               f"band {MANUAL_BAND} at {megahertz(f_ref)}, lock time-out at cycle {flagged}")
    run.__name__ = name
    return run


for _corner in ("tt", "ss_hot", "ff_cold"):
    _run = manual_band_case(_corner)
    globals()[_run.__name__] = case(_run)


# ENABLE TOGGLED AT A SEARCH'S START
# CTRL.enable is cleared for one reference cycle at each cycle from a sub-search's start to ten
# cycles after it. The sequencer must abort the old search and run a whole new one.

TOGGLE_CYCLES = range(11)
TOGGLE_REFERENCE_HZ = 50e6


def toggle_plants(parameters, with_duty):
    f_ref = TOGGLE_REFERENCE_HZ
    duty = DutyPlant(duty_transfer(), f_ref) if with_duty else None
    return LoopPlant(parameters, f_ref), duty


async def start_cycle(dut, parameters, with_duty):
    """Cycle count at which the sub-search is first seen busy, and the duty code that it ends on,
    from a run without the toggle."""
    plant, duty = toggle_plants(parameters, with_duty)
    bench = Bench(dut, TOGGLE_REFERENCE_HZ, plant, duty=duty)
    await bench.reset()
    busy = (lambda out: out.duty_search) if with_duty else (lambda out: out.band_search)
    seen = await bench.run(LOCK_LIMIT, until=busy)
    if seen is None:
        raise RuntimeError("the search never started without the toggle")
    if not with_duty:
        return seen, None
    if await bench.run(LOCK_LIMIT, until=lambda out: out.status & DUTY_DONE) is None:
        raise RuntimeError("the duty search never finished without the toggle")
    return seen, bench.out.code


async def toggle_run(dut, parameters, with_duty, seen, offset):
    """Enable low at the sequencer's edge offset cycles after the search's first busy edge.

    A search seen busy at count seen went busy at edge seen - 2, and a write made at a tick
    reaches the sequencer one edge after the register takes it.
    """
    plant, duty = toggle_plants(parameters, with_duty)
    bench = Bench(dut, TOGGLE_REFERENCE_HZ, plant, duty=duty)
    await bench.reset()
    await bench.run(seen - 3 + offset)
    await bench.write(CTRL, AUTO_BAND | AUTO_DUTY)
    await bench.write(CTRL, CTRL_RESET)
    done = (lambda out: out.status & (DUTY_DONE | CAL_FAIL)) if with_duty else \
           (lambda out: out.lock or out.status & CAL_FAIL)
    await bench.run(LOCK_LIMIT, until=done)
    return bench, duty


def toggle_case(corner, with_duty):
    search = "duty" if with_duty else "band"
    name = f"enable_toggle_{search}_search_{corner}"

    async def run(dut):
        parameters = fixture(corner)
        seen, untouched = await start_cycle(dut, parameters, with_duty)
        for offset in TOGGLE_CYCLES:
            bench, duty = await toggle_run(dut, parameters, with_duty, seen, offset)
            problems, detail = judge_lock(bench, parameters, TOGGLE_REFERENCE_HZ)
            if with_duty:
                status = bench.out.status
                if not status & DUTY_DONE:
                    problems.append("duty_done not set")
                if status & DUTY_FAIL:
                    problems.append("duty_fail set")
                if bench.out.code != untouched:
                    problems.append(f"code {bench.out.code}, against {untouched} without the toggle")
                detail = f"band {bench.out.band}, duty done at cycle {bench.cycle}, code {bench.out.code}"
            record(f"{name}_{offset}", not problems, "; ".join(problems) or detail)
    run.__name__ = name
    return run


for _corner in ("tt", "ss_hot", "ff_cold"):
    for _with_duty in (False, True):
        _run = toggle_case(_corner, _with_duty)
        globals()[_run.__name__] = case(_run)


# READY
# STATUS.ready and the ready port must wait for a duty search run wholly under auto_duty, and an
# aborted search must put the settled code back. The duty plant is moved by SHIFT_PCT so that the
# settled code of one search and the trial codes of the next lie on opposite sides of 32.

SHIFT_PCT = 3.0
OVERRIDE_CODE = 10


class ReadyWatch:
    """Checks of ready at every tick, kept as problems with the cycle where each first broke."""

    def __init__(self, bench, auto_duty=True):
        self.bench = bench
        self.auto_duty = auto_duty
        self.done_seen = False
        self.lock_cycle = None
        self.ready_cycle = None
        self.problems = {}

    def fail(self, what):
        self.problems.setdefault(what, self.bench.cycle)

    def __call__(self, out):
        if out.status & DUTY_DONE:
            self.done_seen = True
        if out.lock and self.lock_cycle is None:
            self.lock_cycle = self.bench.cycle
        if out.ready and self.ready_cycle is None:
            self.ready_cycle = self.bench.cycle
        if out.ready and not out.lock:
            self.fail("ready without lock")
        if out.status & READY and not out.status & LOCK:
            self.fail("STATUS.ready without STATUS.lock")
        if out.ready and out.duty_search:
            self.fail("ready while the duty search runs")
        if self.auto_duty:
            if out.ready and not self.done_seen:
                self.fail("ready before duty_done")
            if out.status & READY and not out.status & DUTY_DONE:
                self.fail("STATUS.ready without duty_done")
        elif out.ready != out.lock:
            self.fail(f"ready {out.ready} with lock {out.lock} and auto_duty clear")
        return False

    def reasons(self):
        return [f"{what} at cycle {cycle}" for what, cycle in self.problems.items()]


async def hold_check(bench, cycles, code, problems):
    """ready and the code held for cycles, and the DUTY result on the code."""
    moved = await bench.run(cycles, until=lambda out: not out.ready or out.code != code or out.duty_search)
    if moved is not None:
        out = bench.out
        problems.append(f"after ready, at cycle {moved}: ready {out.ready}, code {out.code}, "
                        f"duty search busy {out.duty_search}")
    result = (await bench.read(DUTY) >> 8) & 0x3F
    if result != code:
        problems.append(f"DUTY result {result} with code {code} on the correctors")


def ready_corner_case(corner):
    name = f"ready_after_duty_done_{corner}"

    async def run(dut):
        parameters = fixture(corner)
        for f_ref in (50e6, 100e6):
            duty = DutyPlant(duty_transfer(), f_ref)
            bench = Bench(dut, f_ref, LoopPlant(parameters, f_ref), duty=duty)
            watch = ReadyWatch(bench)
            await bench.reset()
            await bench.run(READY_LIMIT, until=lambda out: watch(out) or out.ready or out.status & CAL_FAIL)
            problems = watch.reasons()
            if not bench.out.ready:
                problems.append(f"no ready after {bench.cycle} cycles (lock at cycle {watch.lock_cycle})")
            else:
                if bench.out.status & DUTY_FAIL:
                    problems.append("duty_fail set")
                await hold_check(bench, DUTY_CYCLES, bench.out.code, problems)
            detail = (f"lock at cycle {watch.lock_cycle}, ready at cycle {watch.ready_cycle}, "
                      f"code {bench.out.code}")
            record(f"{name}_{megahertz(f_ref)}", not problems, "; ".join(problems) or detail)
    run.__name__ = name
    return run


for _corner in ("tt", "ss_hot", "ff_cold"):
    _run = ready_corner_case(_corner)
    globals()[_run.__name__] = case(_run)


async def trim_run(dut, control, relock=False):
    """Lock on a clean feedback at 100 MHz with the duty plant moved by SHIFT_PCT, the override at
    OVERRIDE_CODE and CTRL at control."""
    f_ref = 100e6
    duty = DutyPlant(duty_transfer(), f_ref, shift_pct=SHIFT_PCT)
    bench = Bench(dut, f_ref, FixedPlant(f_ref), duty=duty)
    watch = ReadyWatch(bench, auto_duty=bool(control & AUTO_DUTY))
    await bench.reset()
    await bench.run(RELEASE_CYCLES)
    await bench.write(DUTY, OVERRIDE_CODE)
    await bench.write(CTRL, control | (RELOCK if relock else 0))
    return bench, duty, watch


def nearest_code(duty):
    return min(range(64), key=lambda code: abs(duty.duty(code) - 50))


async def settle(bench, watch, problems):
    """The first search run to ready; the code it settled on, or None."""
    await bench.run(LOCK_WAIT + DUTY_CYCLES, until=lambda out: watch(out) or out.ready)
    if not bench.out.ready:
        problems.append(f"no ready after {bench.cycle} cycles")
        return None
    return bench.out.code


@case
async def duty_search_lost_lock(dut):
    bench, duty, watch = await trim_run(dut, ENABLE | AUTO_DUTY, relock=True)
    plant = bench.plant
    problems = []
    settled = await settle(bench, watch, problems)
    if settled is None or settled >= 32:
        record("duty_search_lost_lock", False, "; ".join(problems) or
               f"the first search settled on code {settled}, not under 32")
        return

    # A loss after the search, then a relock whose search runs above 32
    plant.error_s = 3 / 8 * plant.period
    if await bench.run(4 * WINDOW_CYCLES, until=lambda out: watch(out) or not out.lock) is None:
        record("duty_search_lost_lock", False, "lock kept with the feedback 3/8 of a period late")
        return
    plant.error_s = 0.0
    duty.shift = -SHIFT_PCT
    watch.done_seen = False
    started = await bench.run(LOCK_WAIT + 2 * WINDOW_CYCLES, until=lambda out: watch(out) or out.duty_search)
    if started is None:
        record("duty_search_lost_lock", False, f"no second search after {bench.cycle} cycles")
        return

    # A loss in the middle of the second search
    plant.error_s = 3 / 8 * plant.period
    history = []

    def lost(out):
        watch(out)
        history.append((out.code, out.duty_search))
        return not out.lock

    dropped = await bench.run(DUTY_CYCLES, until=lost)
    if dropped is None:
        record("duty_search_lost_lock", False, f"lock kept {DUTY_CYCLES} cycles into the second search")
        return
    code, busy = history[-2] if len(history) > 1 else history[-1]
    if not busy:
        problems.append(f"lock dropped at cycle {dropped}, after the second search had ended")
    if code == settled:
        problems.append(f"trial code {code} equals the settled code, so the case proves nothing")

    await bench.run(2)
    wrong = await bench.run(3 * WINDOW_CYCLES, until=lambda out: watch(out) or out.code != settled or out.ready
                            or out.status & DUTY_DONE)
    if wrong is not None:
        out = bench.out
        problems.append(f"after the loss, at cycle {wrong}: code {out.code}, ready {out.ready}, "
                        f"duty_done {bool(out.status & DUTY_DONE)}")
    result = (await bench.read(DUTY) >> 8) & 0x3F
    if result != settled:
        problems.append(f"DUTY result {result}, the settled code is {settled}")
    problems += watch.reasons()
    record("duty_search_lost_lock", not problems, "; ".join(problems) or
           f"settled code {settled}, lock lost at cycle {dropped} on trial code {code}, code back to {settled}")


@case
async def duty_search_auto_duty_cleared(dut):
    bench, duty, watch = await trim_run(dut, ENABLE | AUTO_DUTY)
    problems = []
    started = await bench.run(LOCK_WAIT + 2 * WINDOW_CYCLES, until=lambda out: watch(out) or out.duty_search)
    if started is None:
        record("duty_search_auto_duty_cleared", False, f"no duty search after {bench.cycle} cycles")
        return
    await bench.run(3 * BIT_CYCLES + 10, until=watch)
    trial = bench.out.code
    if not bench.out.duty_search or trial == 32:
        problems.append(f"search busy {bench.out.duty_search} on code {trial} when auto_duty is cleared")
    result = (await bench.read(DUTY) >> 8) & 0x3F
    if result != 32:
        problems.append(f"DUTY result {result} during the search, the settled code from reset is 32")

    await bench.write(CTRL, ENABLE)
    await bench.run(1, until=watch)
    watch.auto_duty = False
    await bench.run(1, until=watch)
    wrong = await bench.run(2 * DUTY_CYCLES, until=lambda out: watch(out) or out.code != OVERRIDE_CODE
                            or out.duty_search or not out.ready or out.status & DUTY_DONE)
    if wrong is not None:
        out = bench.out
        problems.append(f"at cycle {wrong} after auto_duty was cleared: code {out.code}, ready {out.ready}, "
                        f"duty search busy {out.duty_search}, duty_done {bool(out.status & DUTY_DONE)}")
    result = (await bench.read(DUTY) >> 8) & 0x3F
    if result != 32:
        problems.append(f"DUTY result {result} after the abort, the settled code from reset is 32")
    held = int(bench.dut.dut.duty_code.value)
    if held != 32:
        problems.append(f"the aborted search holds code {held}, not the settled 32")
    problems += watch.reasons()
    record("duty_search_auto_duty_cleared", not problems, "; ".join(problems) or
           f"cleared on trial code {trial}, code {OVERRIDE_CODE} from the override, ready with lock, "
           f"no done in {2 * DUTY_CYCLES} cycles")


@case
async def duty_search_auto_duty_set_locked(dut):
    bench, duty, watch = await trim_run(dut, ENABLE | AUTO_DUTY)
    problems = []
    first = await settle(bench, watch, problems)
    if first is None:
        record("duty_search_auto_duty_set_locked", False, "; ".join(problems))
        return

    await bench.write(CTRL, ENABLE)
    await bench.run(1, until=watch)
    watch.auto_duty = False
    await bench.run(WINDOW_CYCLES, until=watch)
    if (bench.out.ready, bench.out.code) != (1, OVERRIDE_CODE):
        problems.append(f"ready {bench.out.ready} and code {bench.out.code} with auto_duty clear")

    # auto_duty set again, with the plant moved so that the search must end on another code
    duty.shift = -SHIFT_PCT
    await bench.write(CTRL, ENABLE | AUTO_DUTY)
    await bench.run(1, until=watch)
    watch.auto_duty = True
    watch.done_seen = False
    watch.ready_cycle = None
    set_at = bench.cycle
    busy = []

    def ready(out):
        watch(out)
        busy.append(out.duty_search)
        return out.ready

    await bench.run(DUTY_CYCLES + 8, until=ready)
    if not any(busy):
        problems.append("no duty search after auto_duty was set")
    if not bench.out.ready:
        problems.append(f"no ready {bench.cycle - set_at} cycles after auto_duty was set")
    else:
        second = bench.out.code
        if second < 32:
            problems.append(f"search ended on code {second}, where the moved plant puts every trial at 32 or over")
        await hold_check(bench, DUTY_CYCLES, second, problems)
    problems += watch.reasons()
    record("duty_search_auto_duty_set_locked", not problems, "; ".join(problems) or
           f"first code {first}, auto_duty set at cycle {set_at}, ready at cycle {watch.ready_cycle} "
           f"on code {bench.out.code} (nearest to 50 % {nearest_code(duty)})")


@case
async def ready_without_auto_duty(dut):
    bench, duty, watch = await trim_run(dut, ENABLE)
    problems = []
    locked = await bench.run(LOCK_WAIT, until=lambda out: watch(out) or out.lock)
    if locked is None:
        record("ready_without_auto_duty", False, f"no lock after {bench.cycle} cycles")
        return
    wrong = await bench.run(2 * DUTY_CYCLES, until=lambda out: watch(out) or out.code != OVERRIDE_CODE
                            or out.duty_search or out.status & DUTY_DONE)
    if wrong is not None:
        out = bench.out
        problems.append(f"at cycle {wrong}: code {out.code}, duty search busy {out.duty_search}, "
                        f"duty_done {bool(out.status & DUTY_DONE)}")
    if watch.ready_cycle != locked:
        problems.append(f"ready at cycle {watch.ready_cycle}, lock at cycle {locked}")
    problems += watch.reasons()
    record("ready_without_auto_duty", not problems, "; ".join(problems) or
           f"ready with lock at cycle {locked}, code {OVERRIDE_CODE} from the override")


# REGISTERS

@case
async def registers(dut):
    f_ref = 100e6
    bench = Bench(dut, f_ref, FixedPlant(f_ref))
    await bench.reset()
    problems = []

    def expect(what, value, wanted, mask=0xFFFF):
        if value & mask != wanted:
            problems.append(f"{what} read {value & mask:#x}, expected {wanted:#x}")

    expect("CTRL after reset", await bench.read(CTRL), CTRL_RESET)
    expect("BAND override after reset", await bench.read(BAND), 4, 0x7)
    expect("ICP after reset", await bench.read(ICP), 3)
    expect("DUTY override after reset", await bench.read(DUTY), 32, 0x3F)
    expect("COUNT after reset", await bench.read(COUNT), 0)

    await bench.write(CTRL, 0xFFFF)
    expect("CTRL written with ones", await bench.read(CTRL), 0xF)
    await bench.write(ICP, 0xFFFF)
    expect("ICP written with ones", await bench.read(ICP), 3)
    await bench.write(BAND, 0xFFFF)
    expect("BAND written with ones", await bench.read(BAND), 7, 0xFF)
    await bench.write(DUTY, 0xFFFF)
    expect("DUTY written with ones", await bench.read(DUTY), 63, 0xFF)

    # overrides reach the core
    await bench.write(CTRL, ENABLE)
    await bench.write(BAND, 2)
    await bench.write(DUTY, 17)
    await bench.write(ICP, 0)
    await bench.run(3)
    if (bench.out.band, bench.out.code, bench.out.icp) != (2, 17, 0):
        problems.append(f"band, code and icp at {bench.out.band}, {bench.out.code}, {bench.out.icp} "
                        "with overrides 2, 17 and 0")
    band_result = (await bench.read(BAND) >> 8) & 0x7
    if band_result != 2:
        problems.append(f"BAND result {band_result} with override 2")

    # read-only registers ignore writes
    count = await bench.read(COUNT)
    await bench.write(COUNT, 0x3FF ^ count)
    expect("COUNT after a write", await bench.read(COUNT), count)
    await bench.write(STATUS, 0xFFFF & ~LOST_LOCK)
    status = await bench.read(STATUS)
    if status & (CAL_FAIL | DUTY_DONE | DUTY_FAIL | LOCK_TIMEOUT | READY):
        problems.append(f"STATUS {status:#x} after a write of ones")

    # enable cleared powers the core down with hold asserted
    await bench.write(CTRL, 0)
    await bench.run(3)
    if (bench.out.pd, bench.out.hold, bench.out.lock) != (1, 1, 0):
        problems.append(f"pd, hold and lock at {bench.out.pd}, {bench.out.hold}, {bench.out.lock} "
                        "with enable cleared")
    record("registers", not problems, "; ".join(problems) or "reset values, masks, overrides and enable")
