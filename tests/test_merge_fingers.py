"""The merge of an extracted netlist's fingers into one transistor each."""
import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* pump, extracted by Magic
.subckt pump vdd vss out
X0 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.29 w=2 l=1
X1 vss g out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.58 w=2 l=1
X2 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 a b vss sky130_fd_pr__res_high_po_1p41 l=25
X4 out h vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
Cw0 out vss 1.5e-15
Cw1 out g 2e-16
.ends pump
"""


def test_parallel_fingers_become_one_transistor_and_every_other_line_stays():
    lines, fingers, transistors = merge_fingers.merge(NETLIST.splitlines())
    assert (fingers, transistors) == (4, 3)
    merged = [line for line in lines if line.startswith("XM")]
    assert merged[0] == ("XM0 out g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 "
                         "ad=0.87 as=0.87 pd=6.87 ps=6.87")
    assert merged[1].startswith("XM1 out g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1")
    assert merged[2].split()[2] == "h"
    for kept in ("X3 a b vss sky130_fd_pr__res_high_po_1p41 l=25", "Cw0 out vss 1.5e-15", "Cw1 out g 2e-16"):
        assert kept in lines
    assert lines[:2] == NETLIST.splitlines()[:2] and lines[-1] == ".ends pump"


def test_a_perimeter_with_a_scale_suffix_is_read():
    lines = [
        "* extracted",
        ".subckt cell a b",
        "X1 a g b b sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=167.28 ps=1.21168k w=4 l=0.15",
        "X2 b g a b sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15",
        ".ends",
    ]
    merged, fingers, transistors = merge_fingers.merge(lines)
    assert (fingers, transistors) == (2, 1)
    assert "ps=1215.97" in merged[2]
