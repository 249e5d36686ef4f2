import resource
import sys

from tests.logic import simulate


def main():
    folder = simulate.work_folder("logic")
    try:
        runner = simulate.build(folder)
        lines = simulate.run(runner, folder, "cases")
    except simulate.SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    from tests.logic.cases import CASES
    reset = [line for line in lines if "unknown_outputs" in line]
    results = [line for line in lines if "case" in line]
    if not reset:
        print("logic bench: the reset test wrote no result", file=sys.stderr)
        return 1

    # A case that wrote nothing is a miss, so a test lost to a crash still counts.
    seen = {line["case"] for line in results}
    for name in CASES:
        if name not in seen and not any(case.startswith(name + "_") for case in seen):
            results.append({"case": name, "pass": False, "reason": "the case wrote no result"})

    width = max(len(line["case"]) for line in results)
    for line in results:
        verdict = "pass" if line["pass"] else "miss"
        print(f"{line['case']:<{width}}  {verdict}  {line['reason']}")
    names = ", ".join(reset[0]["names"]) or "none"
    print(f"unknown after reset: {names}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    seconds = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"cases {len(results)}, cpu time {seconds:.1f} s")
    print(f"failures = {sum(not line['pass'] for line in results)}")
    print(f"unknown_outputs = {reset[0]['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
