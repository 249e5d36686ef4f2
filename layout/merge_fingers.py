"""Merge the charge pump's extracted fingers back into one transistor each.

Magic writes every finger of a drawn transistor as a device of its own: 279 transistors for the
pump's 97 of the schematic's kind. A finger group that shares its model, length, finger width,
gate, bulk and its pair of diffusion nets is one transistor with nf fingers, its width the sum of
the fingers' and its junction areas and perimeters their sums, which is how the schematic writes
it. Every wire capacitance is kept as Magic wrote it. The pump bench runs about 30 % faster on the
merged netlist (design note "Charge pump layout", section Merged fingers).

    python3 layout/merge_fingers.py build/extracted/charge_pump.spice build/pex/charge_pump.spice
"""
import sys
from collections import OrderedDict

SIZES = ("ad", "as", "pd", "ps")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix: Magic writes a perimeter over 1000 um as 1.2k."""
    text = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SCALES[suffix]
    return float(text)


def merge(lines):
    """The netlist with each group of parallel fingers written as one transistor."""
    head, others, groups, tail = [], [], OrderedDict(), []
    for line in lines:
        words = line.split()
        if tail or line.lower().startswith(".ends"):
            tail.append(line)
        elif not others and not groups and not line.startswith(("X", "x", "C", "c")):
            head.append(line)
        elif line[:1] in "Xx" and "fet_" in line:
            drain, gate, source, bulk, model = words[1:6]
            size = dict(word.split("=") for word in words[6:])
            # A finger's drain and source swap from one finger to the next.
            key = (model, tuple(sorted((drain, source))), gate, bulk, size["l"], size["w"])
            groups.setdefault(key, []).append(size)
        else:
            others.append(line)
    merged = []
    for number, ((model, (a, b), gate, bulk, length, width), fingers) in enumerate(groups.items()):
        total = {key: sum(spice_number(finger[key]) for finger in fingers) for key in SIZES}
        merged.append(
            f"XM{number} {a} {gate} {b} {bulk} {model} w={float(width) * len(fingers):.6g} l={length} "
            f"nf={len(fingers)} " + " ".join(f"{key}={total[key]:.6g}" for key in SIZES))
    fingers = sum(len(group) for group in groups.values())
    return head + merged + others + tail, fingers, len(merged)


def main(source, target):
    with open(source) as handle:
        lines, fingers, transistors = merge(handle.read().splitlines())
    lines.insert(1, f"* fingers merged by layout/merge_fingers.py from {source}")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{target}: {fingers} fingers merged into {transistors} transistors")


if __name__ == "__main__":
    main(*sys.argv[1:3])
