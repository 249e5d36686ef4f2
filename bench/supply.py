import os
import sys

import numpy as np

from bench import measure
from bench.spice import Corner, SimulationError, pump_controls, run_ngspice
from model.loop import COUNT_CYCLES, pick_band

# OPERATING POINT
F_OUT = 800e6
DIVIDE = 8
F_REF = F_OUT / DIVIDE
BANDS = 8
SUPPLY_MIN = 1.71
SUPPLY_MAX = 1.89
SUPPLY_STEP = 0.1
STEP_EDGE = 1e-9
MAX_STEP_PS = 25             # 50 steps a cycle at 800 MHz
KF_GUESS = 2.0               # relative gain per volt, for the first step of the search

# RUN LENGTHS, BY COUNT
PRESET_NS = 3000             # the hold settles in under 2 us at every corner
RING_SETTLE_CYCLES = 16
RING_COUNT_CYCLES = 8
SEARCH_RUNS = 4
SEARCH_TOLERANCE = 2e-3
SEARCH_SLOWEST = 1.5         # a search run is long enough for a ring this much slower than the target
SETTLE_CYCLES = 40           # after each supply step, five times the filter's R C2
COUNT_CYCLES_PUSH = 16


# MEASUREMENT

def supply_levels(vdd):
    """Lower and upper supply of a 100 mV step inside the supply range, centred on vdd where it fits."""
    if not SUPPLY_MIN <= vdd <= SUPPLY_MAX:
        raise measure.MeasureError(f"corner supply {vdd} V is outside {SUPPLY_MIN} to {SUPPLY_MAX} V")
    low = min(max(vdd - SUPPLY_STEP / 2, SUPPLY_MIN), SUPPLY_MAX - SUPPLY_STEP)
    return round(low, 6), round(low + SUPPLY_STEP, 6)


def window_frequency(edges, start, stop, minimum_cycles):
    """Frequency over the whole periods between rising edges inside a window."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < minimum_cycles + 1:
        raise measure.MeasureError(f"{len(inside)} rising edges from {start:g} s to {stop:g} s, "
                                   f"need {minimum_cycles + 1}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def pushing_pct(f_before, f_after):
    """Frequency change across a supply step, as a signed share of the frequency before it."""
    if not (f_before > 0 and f_after > 0):
        raise measure.MeasureError("a frequency is not positive")
    return 100.0 * (f_after - f_before) / f_before


def count_of(frequency_hz):
    """fb_clk count over the band search's window of reference cycles, floored as the counter reads it."""
    return int(np.floor(COUNT_CYCLES * frequency_hz / (DIVIDE * F_REF)))


# DECKS

def levels(names_high, names_low, supply):
    lines = [f"vhigh_src high_src 0 {supply}", "vlow_src low_src 0 0",
             "xbhigh high_src 0 0 vdig vdig logic_high sky130_fd_sc_hd__buf_2",
             "xblow low_src 0 0 vdig vdig logic_low sky130_fd_sc_hd__buf_2"]
    lines += [f"r{name} logic_high {name} 1" for name in names_high]
    lines += [f"r{name} logic_low {name} 1" for name in names_low]
    return lines


def band_nets(band):
    high = [f"band{bit}" for bit in range(3) if band >> bit & 1]
    low = [f"band{bit}" for bit in range(3) if not band >> bit & 1]
    return high, low


def preset_deck(corner, supply, data):
    lines = [
        "* hold preset of the loop filter",
        corner.includes([]),
        f"vdd vdd 0 {supply}",
        f"vdig vdig 0 {supply}",
        *levels(["hold"], [], supply),
        "xfilter vdd 0 vctrl hold loop_filter",
        "cw_vctrl vctrl 0 20f",
        f".ic v(vctrl)={supply} v(xfilter.zero)={supply}",
        ".option method=trap",
        f".tran 5n {PRESET_NS}n 0 5n",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} v(vctrl)", ".endc", ".end",
    ]
    return "\n".join(lines)


def oscillator(supply_net, band, vctrl):
    high, low = band_nets(band)
    return high, low, [
        f"xring {supply_net} 0 pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n ring",
        *[f"xd2s{stage} {supply_net} 0 o{stage}p o{stage}n clk{stage} d2s" for stage in range(1, 5)],
        *[f"cload{stage} clk{stage} 0 10f" for stage in range(1, 5)],
    ]


def ring_deck(corner, supply, band, vctrl, stop, data):
    high, low, ring = oscillator("vdd", band, vctrl)
    lines = [
        "* ring at a fixed control voltage",
        corner.includes(["ring"]),
        f"vdd vdd 0 {supply}",
        f"vdig vdig 0 {supply}",
        f"vctrl vctrl 0 {vctrl}",
        *levels(high, low + ["pd"], supply),
        *ring,
        f".ic v(o1p)={supply} v(o1n)={vctrl}",
        ".option method=trap klu",
        f".tran 5p {stop} 0 {MAX_STEP_PS}p",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} v(o1p) v(o1n)", ".endc", ".end",
    ]
    return "\n".join(lines)


def pushing_deck(corner, start, other, band, vctrl, steps, stop, data):
    # The ring, its converters, the filter and the idle pump with its bias share the stepped
    # supply. The pump's phase inputs sit idle through kit buffers on that supply, as the PFD's do.
    high, low, ring = oscillator("vdd", band, vctrl)
    edges = [(0, start)]
    for time, level in zip(steps, (other, start)):
        previous = edges[-1][1]
        edges += [(time, previous), (time + STEP_EDGE, level)]
    wave = " ".join(f"{time:.6g} {level}" for time, level in edges)
    lines = [
        "* supply pushing in lock, pump idle",
        corner.includes(["ring"]),
        f"vdd vdd 0 pwl({wave})",
        f"vdig vdig 0 {start}",
        *levels(high + [pin for pin, bit in pump_controls().items() if bit],
                low + ["pd", "hold"] + [pin for pin, bit in pump_controls().items() if not bit], start),
        "vidle_high idle_high_src 0 pwl(" + wave + ")",
        "xbup_b idle_high_src 0 0 vdd vdd up_b sky130_fd_sc_hd__buf_4",
        "xbdn_b idle_high_src 0 0 vdd vdd dn_b sky130_fd_sc_hd__buf_4",
        "vidle_low idle_low_src 0 0",
        "xbup idle_low_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_4",
        "xbdn idle_low_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_4",
        "xbias vdd 0 pd ib_cp bias",
        "xpump vdd 0 ib_cp up up_b dn dn_b icp1 icp0 hold vctrl charge_pump",
        "xfilter vdd 0 vctrl hold loop_filter",
        *ring,
        *[f"cw_{net} {net} 0 5f" for net in ("ib_cp", "up", "up_b", "dn", "dn_b")],
        f".ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl} v(o1p)={start} v(o1n)={vctrl}",
        ".option method=trap klu",
        f".tran 5p {stop} 0 {MAX_STEP_PS}p",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data} v(o1p) v(o1n) v(vdd) v(vctrl)", ".endc", ".end",
    ]
    return "\n".join(lines)


# RUNS

def measured_preset(corner, supply):
    data = "preset.txt"
    cpu = run_ngspice(corner, "preset", preset_deck(corner, supply, data))
    wave = measure.read_wrdata(corner.folder / data, ["v(vctrl)"])
    return float(wave["v(vctrl)"][-1]), cpu


def ring_frequency(corner, supply, band, vctrl, f_guess, tag):
    # A guess that was too fast is run once more, long enough for the edges the first run showed.
    needed = RING_SETTLE_CYCLES + RING_COUNT_CYCLES + 1
    stop = needed / f_guess
    data = f"ring_{tag}.txt"
    cpu = 0.0
    for attempt in range(2):
        cpu += run_ngspice(corner, f"ring_{tag}", ring_deck(corner, supply, band, vctrl, stop, data))
        wave = measure.read_wrdata(corner.folder / data, ["v(o1p)", "v(o1n)"])
        edges = measure.crossings(wave["time"], wave["v(o1p)"] - wave["v(o1n)"], 0.0, "rise")
        if len(edges) >= needed:
            counted = edges[RING_SETTLE_CYCLES:]
            return (len(counted) - 1) / (counted[-1] - counted[0]), cpu
        if attempt == 0:
            stop *= 1.2 * needed / max(len(edges), needed / 4)
    raise SimulationError(f"ring {tag}: {len(edges)} rising edges in {stop:.3g} s")


def chosen_band(corner, supply, preset):
    # Bands run from the fastest down and stop at the first that counts under the target, as the
    # search's bracket does.
    cpu = 0.0
    counts = {}
    f_guess = F_OUT
    at_preset = {}
    for band in range(BANDS):
        at_preset[band], used = ring_frequency(corner, supply, band, preset, f_guess, f"band{band}")
        cpu += used
        counts[band] = count_of(at_preset[band])
        if counts[band] < COUNT_CYCLES:
            break
        f_guess = at_preset[band] / 2
    band = pick_band(counts)
    return band, at_preset[band], cpu


def lock_vctrl(corner, supply, band, preset, f_preset):
    cpu = 0.0
    slope = -KF_GUESS
    vctrl = preset + (np.log(F_OUT) - np.log(f_preset)) / slope
    points = [(preset, f_preset)]
    for run in range(SEARCH_RUNS):
        f_ring, used = ring_frequency(corner, supply, band, vctrl, F_OUT / SEARCH_SLOWEST, f"search{run}")
        cpu += used
        points.append((vctrl, f_ring))
        if abs(f_ring / F_OUT - 1) < SEARCH_TOLERANCE:
            return vctrl, f_ring, cpu
        (v1, f1), (v2, f2) = points[-2], points[-1]
        slope = (np.log(f2) - np.log(f1)) / (v2 - v1)
        if slope >= 0:
            raise SimulationError(f"band {band}: frequency does not fall as vctrl rises")
        vctrl = float(np.clip(vctrl + (np.log(F_OUT) - np.log(f_ring)) / slope, 0.3, 1.5))
    raise SimulationError(f"band {band}: {SEARCH_RUNS} runs left the ring at {f_ring / 1e6:.3f} MHz")


def main():
    corner = Corner(os.environ)
    low, high = supply_levels(corner.vdd)
    start, other = (high, low) if corner.vdd >= (SUPPLY_MIN + SUPPLY_MAX) / 2 else (low, high)
    cpu = {}

    preset, cpu["preset"] = measured_preset(corner, start)
    band, f_preset, cpu["band"] = chosen_band(corner, start, preset)
    vctrl, f_ring, cpu["search"] = lock_vctrl(corner, start, band, preset, f_preset)

    # Windows of counted periods before the first step, between the steps and after the second
    period = 1 / F_OUT
    first = (RING_SETTLE_CYCLES + COUNT_CYCLES_PUSH + 1) * period
    second = first + STEP_EDGE + (SETTLE_CYCLES + COUNT_CYCLES_PUSH + 1) * period
    stop = second + STEP_EDGE + (SETTLE_CYCLES + COUNT_CYCLES_PUSH + 1) * period
    data = "pushing.txt"
    cpu["pushing"] = run_ngspice(corner, "pushing",
                                 pushing_deck(corner, start, other, band, vctrl, (first, second), stop, data))
    wave = measure.read_wrdata(corner.folder / data, ["v(o1p)", "v(o1n)", "v(vdd)"])
    edges = measure.crossings(wave["time"], wave["v(o1p)"] - wave["v(o1n)"], 0.0, "rise")
    settle = SETTLE_CYCLES * period
    f_start = window_frequency(edges, first - COUNT_CYCLES_PUSH * period * 1.05, first, COUNT_CYCLES_PUSH - 1)
    f_other = window_frequency(edges, first + STEP_EDGE + settle, second, COUNT_CYCLES_PUSH - 1)
    f_back = window_frequency(edges, second + STEP_EDGE + settle, stop, COUNT_CYCLES_PUSH - 1)
    away = pushing_pct(f_start, f_other)
    back = pushing_pct(f_other, f_back)

    measure.figure("supply_start_v", start)
    measure.figure("supply_other_v", other)
    measure.figure("preset_v", preset)
    measure.figure("band", band)
    measure.figure("vctrl_lock_v", vctrl)
    measure.figure("f_start_mhz", f_start / 1e6)
    measure.figure("f_other_mhz", f_other / 1e6)
    measure.figure("f_back_mhz", f_back / 1e6)
    measure.figure("pushing_away_pct", away)
    measure.figure("pushing_back_pct", back)
    measure.figure("supply_pushing_pct", max(abs(away), abs(back)))
    measure.figure("pushing_cpu_min", cpu["pushing"] / 60)
    measure.figure("total_cpu_min", sum(cpu.values()) / 60)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
