import argparse
import json
import sys
from pathlib import Path

import numpy as np

from bench.spice import F_REF, ICP_CODE
from model import loop, noise

LABELS = {
    "ring": "ring", "pump": "pump", "filter": "filter resistor", "reference_buffer": "reference buffer",
    "pfd": "PFD", "divider": "divider", "d2s_feedback": "D2S to divider", "d2s": "D2S, main",
    "dcc": "DCC, main",
}


def plot(path, result, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    f = result["freq_hz"]
    axes.semilogx(f, result["total_dbc_hz"], color="black", linewidth=1.6,
                  label=f"total, {result['jitter_rms_ps']:.2f} ps rms")
    for name, curve in sorted(result["phase_noise_dbc_hz"].items(), key=lambda item: -result["rms_ps"][item[0]]):
        axes.semilogx(f, curve, linewidth=0.9, label=f"{LABELS[name]}, {result['rms_ps'][name]:.2f} ps")
    top = np.max(result["total_dbc_hz"])
    axes.set_ylim(top - 75, top + 25)
    axes.set_xlim(f[0], f[-1])
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def title(p, sources, band, vctrl, loop_from):
    rough = "provisional, rough loop parameters" if p.source.startswith("rough") else "measured loop parameters"
    return (f"Model at {sources['corner']}, band {band}, vctrl {vctrl:.3f} V: sources from schematic noise runs;\n"
            f"loop from {loop_from} ({rough})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source at 800 MHz from 100 MHz")
    parser.add_argument("sources", help="noise_sources.json from the noise runs")
    parser.add_argument("--parameters", required=True, help="loop parameter file")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    p = loop.Parameters.load(args.parameters)
    sources = json.loads(Path(args.sources).read_text())
    band, vctrl = loop.lock_point(p, F_REF)
    if vctrl is None:
        sys.exit(f"band {band} cannot reach 800 MHz")
    result = noise.jitter(p, F_REF, band, vctrl, sources, icp_code=ICP_CODE)
    plot(args.output, result, title(p, sources, band, vctrl, Path(args.parameters).name))
    for name, value in sorted(result["rms_ps"].items(), key=lambda item: -item[1]):
        print(f"{name} = {value:.3f} ps")
    print(f"jitter_rms_ps = {result['jitter_rms_ps']:.3f}")
    print(f"ring_flicker_share = {result['ring_flicker_share']:.3f}")
    print(f"free_ring_dbc_hz_1mhz = {result['free_ring_dbc_hz_1mhz']:.1f}")


if __name__ == "__main__":
    main()
