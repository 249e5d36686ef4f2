import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ["signoff", "sim", "signoff/pll.toml", "dcc", "--corner", "tt", "-j", "1", "--out", "build/signoff/logic-dcc"]
LOG = ROOT / "build" / "signoff" / "logic-dcc" / "spec" / "dcc" / "tt" / "run.log"
OUTPUT = ROOT / "tests" / "fixtures" / "duty_tt.json"


def transfer(log_text):
    """Duty in percent by trim code, from the dcc bench's printed vector."""
    duty = {}
    in_table = False
    for line in log_text.splitlines():
        if re.match(r"^Index\s+duty\s*$", line):
            in_table = True
            continue
        match = re.match(r"^(\d+)\s+([-+0-9.eE]+)\s*$", line)
        if in_table and match:
            duty[int(match.group(1))] = float(match.group(2))
    if sorted(duty) != list(range(64)):
        raise ValueError(f"the log holds duty for {len(duty)} codes, not 64")
    return [duty[code] for code in range(64)]


def main():
    parser = argparse.ArgumentParser(description="Duty transfer fixture of the logic bench from the dcc block bench")
    parser.add_argument("log", nargs="?", type=Path, help="run.log of a dcc run at tt (default: run the bench)")
    arguments = parser.parse_args()

    log = arguments.log
    if log is None:
        subprocess.run(RUN, cwd=ROOT, check=True)
        log = LOG
    fixture = {
        "generated": "by python3 -m tests.logic.duty_fixture from the dcc block bench at tt "
                     f"({' '.join(RUN)}); do not edit",
        "corner": "tt",
        "clock_hz": 800e6,
        "duty_pct": transfer(log.read_text()),
    }
    OUTPUT.write_text(json.dumps(fixture, indent=1) + "\n")
    print(f"{OUTPUT.relative_to(ROOT)}: code 0 {fixture['duty_pct'][0]:.2f} %, "
          f"code 32 {fixture['duty_pct'][32]:.2f} %, code 63 {fixture['duty_pct'][63]:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
