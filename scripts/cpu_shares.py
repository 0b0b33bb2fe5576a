"""CPU time of each bench of a sign-off run, from ngspice's own figures in the run logs.

python3 scripts/cpu_shares.py build/signoff/bagra [more run folders]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURES = {
    "analysis": re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M),
    "loading": re.compile(r"^Netlist loading time = ([\d.eE+-]+)", re.M),
    "expansion": re.compile(r"^Subckt and Param expansion time = ([\d.eE+-]+)", re.M),
    "parsing": re.compile(r"^Netlist parsing time = ([\d.eE+-]+)", re.M),
}
ITERATIONS = re.compile(r"^Transient iterations = (\d+)", re.M)


def run_seconds(log):
    """ngspice CPU seconds of one run, or None where the log has no analysis time."""
    text = log.read_text(errors="replace")
    analysis = FIGURES["analysis"].findall(text)
    if not analysis:
        return None, 0
    seconds = sum(float(value) for pattern in FIGURES.values() for value in pattern.findall(text))
    iterations = sum(int(value) for value in ITERATIONS.findall(text))
    return seconds, iterations


def bench_of(log, top):
    # spec/BENCH/CORNER/run.log, or faults/NAME/.../spec/BENCH/CORNER/run.log
    parts = log.relative_to(top).parts
    name = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
    return f"fault {parts[1]}: {name}" if parts[0] == "faults" else name


def shares(folders):
    seconds = defaultdict(float)
    runs = defaultdict(int)
    iterations = defaultdict(int)
    missing = []
    for folder in folders:
        top = Path(folder)
        logs = sorted(top.rglob("run.log"))
        if not logs:
            raise SystemExit(f"{top}: no run.log below it")
        for log in logs:
            cpu, count = run_seconds(log)
            if cpu is None:
                missing.append(str(log))
                continue
            bench = bench_of(log, top)
            seconds[bench] += cpu
            runs[bench] += 1
            iterations[bench] += count
    return seconds, runs, iterations, missing


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    seconds, runs, iterations, missing = shares(argv[1:])
    total = sum(seconds.values())
    print("| Bench | Runs | ngspice CPU | Share | Transient iterations |")
    print("|---|---|---|---|---|")
    for bench in sorted(seconds, key=seconds.get, reverse=True):
        print(f"| {bench} | {runs[bench]} | {seconds[bench] / 60:.1f} min | "
              f"{100 * seconds[bench] / total:.0f}% | {iterations[bench]:,} |")
    print(f"| all | {sum(runs.values())} | {total / 60:.1f} min | 100% | {sum(iterations.values()):,} |")
    for log in missing:
        print(f"no analysis time in {log}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
