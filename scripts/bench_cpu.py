#!/usr/bin/env python3
"""CPU time of each bench"""

import re
import sys
from collections import defaultdict
from pathlib import Path

# Decks print cpu_seconds, the trim bench prints ngspice_cpu_s
FIGURE = re.compile(r"^(?:cpu_seconds|ngspice_cpu_s) = ([0-9.]+)", re.M)
LOGS = ("run.log", "command.log")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/thermo")
    spec = folder / "spec"
    if not spec.is_dir():
        print(f"bench_cpu.py: no runs under {spec}", file=sys.stderr)
        return 1

    # Sum the CPU time that each run printed
    seconds = defaultdict(float)
    runs = defaultdict(int)
    missing = defaultdict(int)
    longest = (None, 0.0)
    logs = [log for name in LOGS for log in spec.rglob(name)]
    for log in sorted(logs):
        bench = log.relative_to(spec).parts[0]
        runs[bench] += 1
        found = FIGURE.findall(log.read_text(errors="replace"))
        if found:
            seconds[bench] += float(found[-1])
            if longest[0] is None or float(found[-1]) > longest[1]:
                longest = (log, float(found[-1]))
        else:
            missing[bench] += 1
            print(f"bench_cpu.py: {log} holds no CPU time", file=sys.stderr)
    if not logs:
        print(f"bench_cpu.py: no run logs under {spec}", file=sys.stderr)
        return 1

    # Print one row per bench
    print(f"{'bench':<12} {'runs':>5} {'CPU s':>9}  note")
    for bench in sorted(runs):
        note = f"{missing[bench]} runs printed no CPU time" if missing[bench] else ""
        print(f"{bench:<12} {runs[bench]:>5} {seconds[bench]:>9.1f}  {note}")
    print(f"{'total':<12} {sum(runs.values()):>5} {sum(seconds.values()):>9.1f}")

    # Name the longest single run, which sets the least wall time
    if longest[0] is not None:
        run = longest[0].parent.relative_to(spec)
        print(f"longest run: {longest[1]:.1f} CPU s in bench {run.parts[0]} ({run})")

    # Fail when a run left no CPU time
    if sum(missing.values()):
        print(f"bench_cpu.py: {sum(missing.values())} runs printed no CPU time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
