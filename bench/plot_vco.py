import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            if row["frequency_mhz"]:
                curves.setdefault(band, []).append((float(row["vctrl_v"]), float(row["frequency_mhz"])))
    if not curves:
        raise ValueError(f"{path}: no frequencies")
    return curves


def plot(curves, title, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([v for v, _ in points], [f for _, f in points], marker="o", markersize=3, label=f"band {band}")
    axes.set_yscale("log")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the ring's tuning curves from a vco bench's tuning.csv.")
    parser.add_argument("table", type=Path)
    parser.add_argument("--output", type=Path, default=Path("doc/img/vco_tuning.png"))
    parser.add_argument("--title", default="Ring tuning, schematic")
    arguments = parser.parse_args()
    plot(read_table(arguments.table), arguments.title, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
