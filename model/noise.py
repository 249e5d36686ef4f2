import math

import numpy as np

from model.loop import continuous_loop, curves, open_loop

BAND_HZ = (1e4, 5e7)
POINTS = 400

EDGE_BLOCKS = ("reference_buffer", "pfd_input", "divider", "d2s", "dcc")
OUTPUT_SIDE = ("d2s", "dcc")      # the main path after the loop


# CHECKS

def _array(value, name, shape=None, signed=False):
    array = np.asarray(value, dtype=float)
    if shape is not None and array.shape != shape:
        raise ValueError(f"{name}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: a value is not finite")
    if not signed and np.any(array < 0):
        raise ValueError(f"{name}: a noise density or jitter is negative")
    return array


def check(sources):
    for key in ("f_ring_hz", "stages", "isf", "cell", "pump", "filter", "edges"):
        if key not in sources:
            raise ValueError(f"noise sources: no {key}")
    isf = sources["isf"]
    phases = _array(isf["phase"], "isf phase")
    _array(isf["s_per_coulomb"], "isf", phases.shape, signed=True)
    _array(isf["dc_s_per_coulomb"], "isf mean", (), signed=True)
    if len(phases) < 8 or np.any(phases >= 1):
        raise ValueError("isf: need eight or more phases inside one cycle")
    if not (isinstance(sources["stages"], int) and sources["stages"] > 0):
        raise ValueError("noise sources: stages must be a positive count")
    for block in ("cell", "pump", "filter"):
        freq = _array(sources[block]["freq_hz"], f"{block} frequencies")
        if len(freq) < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise ValueError(f"{block}: frequencies must be positive and rise")
    cell = sources["cell"]
    shape = (len(cell["phase"]), len(cell["freq_hz"]))
    if not cell["devices"]:
        raise ValueError("cell: no devices")
    for name, device in cell["devices"].items():
        for key in ("flicker_p", "thermal_p"):
            _array(device[key], f"{name} {key}", shape)
        for key in ("flicker_n", "thermal_n"):
            _array(device[key], f"{name} {key}", shape, signed=True)
    for state in ("on", "off"):
        for kind in ("flicker", "thermal"):
            _array(sources["pump"][state][kind], f"pump {state} {kind}", (len(sources["pump"]["freq_hz"]),))
    duty = sources["pump"]["on_time_s"]
    if not 0 < duty:
        raise ValueError("pump: on-time must be positive")
    _array(sources["filter"]["vctrl_noise"], "filter", (len(sources["filter"]["freq_hz"]),))
    for name in EDGE_BLOCKS:
        if name not in sources["edges"]["jitter_s"] or name not in sources["edges"]["wander"]:
            raise ValueError(f"edges: no jitter or wander of {name}")
        _array(sources["edges"]["jitter_s"][name], f"{name} jitter")
        wander = sources["edges"]["wander"][name]
        _array(wander["s2_per_hz"], f"{name} wander", (len(wander["freq_hz"]),))


def _loglog(freq_hz, density, at):
    """Power-law interpolation of a noise density between measured frequencies."""
    freq_hz, density = np.asarray(freq_hz, dtype=float), np.asarray(density, dtype=float)
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(freq_hz), np.log(np.maximum(density, floor))))


# RING

def isf_at(isf, phases):
    """ISF in seconds per coulomb at the given phases: its shape from the kicks, by periodic
    linear interpolation, and its mean from the steady-current runs."""
    order = np.argsort(isf["phase"])
    phase, kicks = np.asarray(isf["phase"])[order], np.asarray(isf["s_per_coulomb"])[order]
    shape = np.interp(np.asarray(phases) % 1.0, phase, kicks, period=1.0)
    kick_mean = np.interp(np.arange(1000) / 1000, phase, kicks, period=1.0).mean()
    return shape - kick_mean + isf["dc_s_per_coulomb"]


def ring_velocity(sources):
    """Single-sided PSD of the ring's timing velocity (s/s squared per hertz), flicker and thermal,
    at the cell's noise frequencies.

    A device injects a[theta] into outp and b[theta] into outn, whose ISFs are h(theta) and
    h(theta + 1/2). Its timing velocity is g = h a + h' b. White noise adds <g^2> over the cycle;
    noise slow against the cycle adds <g>^2. Every stage has its own devices, while the replica
    bias drives the four stages together, so its <g> adds in amplitude over them.
    """
    cell = sources["cell"]
    stages = sources["stages"]
    theta = np.asarray(cell["phase"], dtype=float)
    h = isf_at(sources["isf"], theta)[:, None]
    h_other = isf_at(sources["isf"], theta + 0.5)[:, None]
    flicker = np.zeros(len(cell["freq_hz"]))
    thermal = np.zeros(len(cell["freq_hz"]))
    for device in cell["devices"].values():
        g_flicker = h * np.asarray(device["flicker_p"]) + h_other * np.asarray(device["flicker_n"])
        g_thermal = h * np.asarray(device["thermal_p"]) + h_other * np.asarray(device["thermal_n"])
        if device["shared"]:
            flicker += (stages * g_flicker.mean(axis=0)) ** 2
            thermal += (stages * g_thermal.mean(axis=0)) ** 2
        else:
            flicker += stages * g_flicker.mean(axis=0) ** 2
            # thermal noise is white, taken at the highest noise frequency, where the sources that
            # reach a node through a capacitor have come up to their full level
            thermal += stages * (g_thermal[:, -1] ** 2).mean()
    return flicker, thermal


# PUMP

def pump_psd(pump, f_ref, at):
    """Single-sided PSD of the pump's output noise current, gated by its on-time in lock.

    White noise scales with the share of time d that the outputs conduct; flicker, slow against
    the reference, with d^2.
    """
    d = pump["on_time_s"] * f_ref
    if not 0 < d < 1:
        raise ValueError(f"pump on-time {pump['on_time_s']:g} s is no share of the reference period")
    on_flicker = _loglog(pump["freq_hz"], pump["on"]["flicker"], at)
    off_flicker = _loglog(pump["freq_hz"], pump["off"]["flicker"], at)
    on_thermal = _loglog(pump["freq_hz"], pump["on"]["thermal"], at)
    off_thermal = _loglog(pump["freq_hz"], pump["off"]["thermal"], at)
    flicker = (d * on_flicker + (1 - d) * off_flicker) ** 2
    thermal = d * on_thermal ** 2 + (1 - d) * off_thermal ** 2
    return flicker + thermal


# LOOP

def _dbc(f_out, timing_psd):
    """Single-sideband phase noise in dBc/Hz from a single-sided timing PSD in s^2/Hz."""
    return 10 * np.log10(np.maximum((2 * math.pi * f_out) ** 2 * timing_psd / 2, 1e-300))


def jitter(p, f_ref, band, vctrl, sources, icp_code=1, limits=BAND_HZ, points=POINTS):
    """Integrated jitter at the output by source, each shaped by its closed-loop transfer."""
    check(sources)
    f_out = p.divide * f_ref
    f = np.logspace(math.log10(limits[0]), math.log10(limits[1]), points)
    s = 2j * math.pi * f
    gain = curves(p)[band].gain(vctrl)

    G = open_loop(p, f_ref, band, vctrl, f, icp_code)
    L = continuous_loop(p, f_ref, gain, s, icp_code)
    high_pass = np.abs(1 / (1 + G)) ** 2                   # ring and vctrl side
    low_pass = np.abs(f_ref * L / (1 + G)) ** 2            # sampled reference side
    tuning = np.abs(gain / (f_out * s) / (1 + s / (2 * math.pi * p.replica_pole_hz))) ** 2
    per_amp = np.abs(L / p.icp(icp_code)) ** 2             # output time per pump current

    # timing PSDs at the output, single-sided, s^2/Hz
    x = {}
    cell_freq = sources["cell"]["freq_hz"]
    flicker, thermal = ring_velocity(sources)
    ring_flicker = _loglog(cell_freq, flicker, f) / (2 * math.pi * f) ** 2 * high_pass
    ring_thermal = _loglog(cell_freq, thermal, f) / (2 * math.pi * f) ** 2 * high_pass
    x["ring"] = ring_flicker + ring_thermal
    x["pump"] = pump_psd(sources["pump"], f_ref, f) * per_amp * high_pass
    x["filter"] = _loglog(sources["filter"]["freq_hz"], sources["filter"]["vctrl_noise"], f) ** 2 * tuning * high_pass

    # edge jitter once a reference cycle, white at 2 sigma^2 / f_ref single-sided, and the slow
    # wander of each switching point
    edge = sources["edges"]["jitter_s"]

    def slow(name):
        return _loglog(sources["edges"]["wander"][name]["freq_hz"], sources["edges"]["wander"][name]["s2_per_hz"], f)

    reference_side = {
        "reference_buffer": (edge["reference_buffer"] ** 2, slow("reference_buffer")),
        "pfd": (2 * edge["pfd_input"] ** 2, 2 * slow("pfd_input")),       # both inputs
        "divider": (edge["divider"] ** 2, slow("divider")),
        "d2s_feedback": (edge["d2s"] ** 2, slow("d2s")),
    }
    for name, (variance, wander) in reference_side.items():
        x[name] = (2 * variance / f_ref + wander) * low_pass

    # the main converter and corrector sit after the loop: every output edge, unshaped
    for name in OUTPUT_SIDE:
        x[name] = 2 * edge[name] ** 2 / f_out + slow(name)

    rms = {name: math.sqrt(np.trapezoid(psd, f)) for name, psd in x.items()}
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    ring_power = np.trapezoid(x["ring"], f)
    phase_noise = {name: _dbc(f_out, psd) for name, psd in x.items()}
    free_at = 1e6
    free_ring = ((_loglog(cell_freq, flicker, free_at) + _loglog(cell_freq, thermal, free_at))
                 / (2 * math.pi * free_at) ** 2)
    return {
        "jitter_rms_ps": total * 1e12,
        "rms_ps": {name: value * 1e12 for name, value in rms.items()},
        "ring_flicker_share": float(np.trapezoid(ring_flicker, f) / ring_power),
        "free_ring_dbc_hz_1mhz": float(_dbc(f_out, free_ring)),
        "freq_hz": f,
        "phase_noise_dbc_hz": phase_noise,
        "total_dbc_hz": _dbc(f_out, sum(x.values())),
    }
