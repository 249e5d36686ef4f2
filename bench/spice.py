import math
import re
import resource
import subprocess
import sys
from pathlib import Path

from bench.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# OPERATING POINT
F_OUT = 800e6
F_REF = 100e6
DIVIDE = 8
REF_EDGE = 100e-12
ICP_CODE = 3                 # 60 uA
DUTY_CODE = 32               # untrimmed
CODE_BITS = 6

LEAVES = ("bias", "pfd", "charge_pump", "loop_filter", "replica_bias", "delay_cell", "d2s",
          "dcc", "duty_detector", "comparator", "tspc_div2", "retimer")
LEVELS = ("ring", "divider", "pll_core")

FAILURE = re.compile(r"(?im)^\s*(error|simulation interrupted|doAnalyses:|tran simulation\(s\) aborted)")
PROGRESS = "progress.log"
FINISHED = "finished"


class SimulationError(RuntimeError):
    pass


# CORNER

class Corner:
    def __init__(self, environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.behavioural = [name for name in environ.get("LOOP_BEHAVIOURAL", "").split(",") if name]
        unknown = set(self.behavioural) - set(LEAVES) - set(LEVELS)
        if unknown:
            raise SimulationError(f"no behavioural stand-in named {', '.join(sorted(unknown))}")
        self.netlist = self.folder / "loop_cells.spice"
        self.netlist.write_text(strip_subcircuits(Path(environ["SIGNOFF_NETLIST"]).read_text(),
                                                  self.behavioural))
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    def includes(self, levels):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for name in self.behavioural:
            if name in LEAVES:
                lines.append(f".include {ROOT / 'bench' / 'behavioural' / (name + '.spice')}")
        for name in levels:
            folder = ROOT / "bench" / "behavioural" if name in self.behavioural else ROOT / "cells"
            lines.append(f".include {folder / (name + '.spice')}")
        return "\n".join(lines)

    def progress(self, text):
        """A line for whoever watches the run: on stderr and at the end of the run folder's progress log."""
        print(text, file=sys.stderr, flush=True)
        with (self.folder / PROGRESS).open("a") as log:
            log.write(text + "\n")


def run_bench(name, main, *errors):
    """Run a bench's main and exit non-zero, with its reason on stderr, when a run or a measure fails."""
    try:
        main()
    except (SimulationError, MeasureError, OSError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def strip_subcircuits(text, names):
    for name in names:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
    return text


# NGSPICE

def deck(title, corner, levels, body, control):
    return "\n".join([title, corner.includes(levels), *body, ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, ".endc", ".end", ""])


def run_ngspice(corner, name, text):
    """Run a deck in batch mode in the run folder and return its CPU seconds."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=corner.folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or FAILURE.search(output):
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def printed_value(text, name):
    """The one finite value that ngspice printed as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} values of {name} printed, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# SUPPLIES AND LOGIC LEVELS

def supplies(vdd):
    return [f"vdd vdd 0 {vdd}", f"vdig vdig 0 {vdd}"]


def kit_buffer(name, net_in, net_out, supply):
    return f"x{name} {net_in} 0 0 {supply} {supply} {net_out} sky130_fd_sc_hd__buf_2"


def logic_levels(vdd, controls):
    # Static controls share one low and one high kit buffer, to keep the runs short.
    lines = [
        "vlow low_in 0 0",
        f"vhigh high_in 0 {vdd}",
        kit_buffer("blow", "low_in", "logic_low", "vdig"),
        kit_buffer("bhigh", "high_in", "logic_high", "vdig"),
    ]
    return lines + [f"r{net} {'logic_high' if level else 'logic_low'} {net} 1" for net, level in controls.items()]


def band_controls(band):
    return {f"band{bit}": band >> bit & 1 for bit in range(3)}


def pump_controls(code=ICP_CODE):
    return {f"icp{bit}": code >> bit & 1 for bit in range(2)}


def duty_controls(code=DUTY_CODE):
    return {f"code{bit}": code >> bit & 1 for bit in range(CODE_BITS)}


DUTY_PINS = " ".join(f"code{bit}" for bit in reversed(range(CODE_BITS)))


# RING WITH ITS LOADS

def output_loads():
    return [
        "xload_main clk_out 0 0 vdig vdig load_main sky130_fd_sc_hd__clkbuf_16",
        "xload_tap clk90_out 0 0 vdig vdig load_tap sky130_fd_sc_hd__clkbuf_16",
        "cwire_main clk_out 0 50f",
        "cwire_tap clk90_out 0 50f",
    ]


def ring_with_loads(vdd, vctrl, band, clock_loads=True):
    """The ring as pll_core wires it: every stage drives a converter, the main and tap converters
    drive their correctors, and the stage-2 converter drives the divider. With clock_loads the main
    clock also drives the duty detector and both clocks their output buffers, else wire alone."""
    lines = [
        f"vctrl vctrl 0 {vctrl}",
        *logic_levels(vdd, {"pd": 0, **band_controls(band), **duty_controls()}),
        "xring vdd 0 pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n ring",
        "xd2s_main vdd 0 o1p o1n clk_main d2s",
        "xd2s_div vdd 0 o2p o2n clk_div d2s",
        "xd2s_tap vdd 0 o3p o3n clk_tap d2s",
        "xd2s_dummy vdd 0 o4p o4n clk_dummy d2s",
        "xdivider vdd 0 clk_div fb_clk fb_quad divider",
        f"xdcc_main vdd 0 clk_main {DUTY_PINS} clk_out dcc",
        f"xdcc_tap vdd 0 clk_tap {DUTY_PINS} clk90_out dcc",
    ]
    if clock_loads:
        lines += ["xdetector vdd 0 clk_out avg ref_half duty_detector", *output_loads()]
    lines += [f"cw_{net} {net} 0 5f" for net in ("clk_main", "clk_div", "clk_tap", "clk_dummy", "fb_clk", "fb_quad")]
    if not clock_loads:
        lines += ["cw_clk_out clk_out 0 50f", "cw_clk90_out clk90_out 0 50f"]
    return lines
