#!/usr/bin/env python3
"""Bench deck at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import kit_corner

ROOT = kit_corner.ROOT
sys.path.insert(0, str(ROOT))

from thermo.spice import ERROR_PATTERN  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# Model files that the header loads in place of a deck's own
KIT_MODELS = re.compile(r"/libs\.tech/|corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib$|sg13g2_stdcell\.spice$")


class DeckError(RuntimeError):
    """Raised when a deck can't be run or gives no figure."""


def progress(text):
    print(f"run_deck: {text}", flush=True)


def deck_body(deck, configuration, included=False, parents=()):
    """Return a deck's lines after its title, with the project's files that it includes read in.

    $ROOT becomes the project's folder, as signoff gives it. The deck's own copies
    of the listed cells and of the kit's models are left out, since the header and
    netlist give them.
    """
    deck = Path(deck).resolve()
    if deck in parents:
        raise DeckError(f"{deck} includes itself")
    schematics = {(ROOT / kit_corner.cell_setting(configuration, cell, "schematic")).resolve()
                  for cell in kit_corner.listed_cells(configuration)}
    lines = deck.read_text(errors="replace").replace("$ROOT", str(ROOT)).split("\n")
    body = []
    for line in lines if included else lines[1:]:
        match = kit_corner.INCLUDE.match(line)
        if match:
            path = Path(os.path.expandvars(match[1]))
            path = (path if path.is_absolute() else deck.parent / path).resolve()
            if path in schematics or KIT_MODELS.search(str(path)):
                continue
            if not path.is_file():
                raise DeckError(f"{deck.name} includes {match[1]}, which is not there")
            body += deck_body(path, configuration, True, (*parents, deck))
        elif line.strip().lower() != ".end":
            body.append(line)
    return body


def write_run(path, deck, corner, header, netlist, configuration):
    """Write one run: header, cells, the deck's body and the corner's parameters last."""
    lines = [f"* {Path(deck).name} at {kit_corner.describe(corner)}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += deck_body(deck, configuration)

    # Give the corner's parameters last, since the last .param wins
    lines += [f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    Path(path).write_text("\n".join(lines + [".end"]) + "\n")


def run(deck, corner, folder, seed=None):
    """Run a deck at a corner in folder and return its figures."""
    folder = Path(folder).resolve()
    header, netlist = kit_corner.prepare(folder, corner, seed, standard_cells=True)
    configuration = kit_corner.read_toml(kit_corner.CONFIGURATION)
    run_deck = folder / "run.sp"
    write_run(run_deck, deck, corner, header, netlist, configuration)

    # Run ngspice in batch mode with the folder's start-up file
    log = folder / "run.log"
    progress(f"{Path(deck).name} at {kit_corner.describe(corner)}, log {log}")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(run_deck)], cwd=folder, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace")

    # Refuse a run that stopped or reported an error
    errors = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise DeckError(f"{Path(deck).name} at {kit_corner.describe(corner)}: {reason}; see {log}")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    if not figures:
        raise DeckError(f"{Path(deck).name} printed no figure; see {log}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", help="corner of the limits file")
    parser.add_argument("--process", help="MOS process in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C")
    parser.add_argument("--vdd", type=float, help="supply in V")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    arguments = parser.parse_args(argv)

    changes = {key: value for key in ("process", "temp", "vdd")
               if (value := getattr(arguments, key)) is not None}
    try:
        corner = kit_corner.corner(arguments.corner, **changes)
        figures = run(arguments.deck, corner, arguments.out)
    except (kit_corner.CornerError, DeckError, OSError) as error:
        print(f"run_deck: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
