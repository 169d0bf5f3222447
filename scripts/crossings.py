#!/usr/bin/env python3
"""Short benches at the crossings of process and temperature."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit_corner
import run_deck

ROOT = kit_corner.ROOT
DEFAULT_FOLDER = ROOT / "build" / "crossings"

# Slow process with its passives in the heat, fast process in the cold
CROSSINGS = (("slow", 125.0), ("fast", -20.0))
SUPPLIES_V = (1.08, 1.32)
BENCHES = ("loop", "startup", "supply")

# The supply bench sets both supply ends itself, so it runs once at each crossing.
OWN_SUPPLY = ("supply",)


def progress(text):
    print(f"crossings: {text}", flush=True)


def bench_decks(configuration):
    """Return the deck of each bench that the crossings run, from the configuration."""
    decks = {entry.get("name"): entry.get("deck") for entry in configuration.get("bench", [])}
    missing = [name for name in BENCHES if not decks.get(name)]
    if missing:
        raise kit_corner.CornerError(f"{kit_corner.CONFIGURATION.name} has no deck for "
                                     f"{', '.join(missing)}")
    return {name: ROOT / decks[name] for name in BENCHES}


def runs(limits):
    """Return (name, bench, corner) for every run, in order."""
    found = []
    for base, temperature in CROSSINGS:
        for bench in BENCHES:
            supplies = SUPPLIES_V[:1] if bench in OWN_SUPPLY else SUPPLIES_V
            for supply in supplies:
                corner = kit_corner.corner(base, limits, temp=temperature, vdd=supply)
                name = f"{bench}_{corner['process']}_{temperature:g}C"
                if bench not in OWN_SUPPLY:
                    name += f"_{supply:g}V"
                found.append((name, bench, corner))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=DEFAULT_FOLDER)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs side by side")
    arguments = parser.parse_args(argv)

    try:
        decks = bench_decks(kit_corner.read_toml(kit_corner.CONFIGURATION))
        planned = runs(kit_corner.read_toml(kit_corner.LIMITS))
    except kit_corner.CornerError as error:
        print(f"crossings: FAIL {error}", file=sys.stderr)
        return 1
    progress(f"{len(planned)} runs, {arguments.jobs} side by side, in {arguments.out}")

    # Run each bench, keeping a failure as a result
    def one(run):
        name, bench, corner = run
        try:
            figures = run_deck.run(decks[bench], corner, arguments.out / name)
        except (kit_corner.CornerError, run_deck.DeckError, OSError) as error:
            progress(f"{name}: FAIL {error}")
            return name, corner, None, str(error)
        progress(f"{name}: " + ", ".join(f"{key} = {value:.6g}" for key, value in figures.items()))
        return name, corner, figures, ""

    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        results = list(pool.map(one, planned))

    # Print every figure, failures too
    print("\nrun, corner, figure, value")
    failed = 0
    for name, corner, figures, error in results:
        where = kit_corner.describe(corner)
        if figures is None:
            failed += 1
            print(f"{name}, {where}, FAIL, {error}")
            continue
        for key, value in figures.items():
            print(f"{name}, {where}, {key}, {value:.6g}")
    progress(f"{len(results) - failed} of {len(results)} runs gave figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
