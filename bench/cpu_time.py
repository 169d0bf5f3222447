#!/usr/bin/env python3
"""CPU time of the calling ngspice"""

import os
import sys
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def process_stat(pid):
    # Split after the command name, which may hold spaces
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def main():
    # Walk up to the ngspice that runs the shell command
    pid = os.getppid()
    while pid > 1:
        name, parent, ticks = process_stat(pid)
        if name == "ngspice":
            print(f"\ncpu_seconds = {ticks / TICKS:.2f}")
            return 0
        pid = parent
    print("cpu_time.py: no ngspice above this process", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
