#!/usr/bin/env python3
"""Temperature read from the whole-circuit count"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from thermo.conversion import count_to_temperature  # noqa: E402
from thermo.trim import DEFAULT_TARGET_COUNT  # noqa: E402

COUNT = re.compile(r"^count = (\d+)\s*$", re.M)


def main(argv):
    if len(argv) != 2:
        print("usage: read_count.py POST_LOG", file=sys.stderr)
        return 2
    log = Path(argv[1])
    if not log.is_file():
        print(f"read_count.py: {log} does not exist", file=sys.stderr)
        return 1

    # Take the count that the bench printed
    found = COUNT.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        print(f"read_count.py: {log} holds {len(found)} count lines, not one", file=sys.stderr)
        return 1
    count = int(found[0])

    # Read it as a part whose verify count landed on the trim target
    temperature = count_to_temperature(count, DEFAULT_TARGET_COUNT)
    print(f"count = {count}")
    print(f"temperature = {temperature:.2f} C, against a verify count of {DEFAULT_TARGET_COUNT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
