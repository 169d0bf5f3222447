#!/usr/bin/env python3
"""Fit the fixed conversion."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermo.conversion import (COEFFICIENT_FILE, REFERENCE_TEMPERATURE_C,  # noqa: E402
                               WINDOW_RATIO, ConversionError, fit_conversion,
                               read_conversion_table)

DEFAULT_TABLE = ROOT / "thermo" / "conversion_table.csv"


def table_note(path):
    notes = []
    for line in path.read_text(encoding="utf-8").splitlines():
        if not line.startswith("#"):
            break
        notes.append(line.lstrip("# ").strip())
    return " ".join(notes)


def display_path(path):
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", type=Path, default=DEFAULT_TABLE,
                        help="CSV with temperature_c, frequency_hz and count_ratio")
    parser.add_argument("--output", type=Path, default=COEFFICIENT_FILE)
    arguments = parser.parse_args(argv)

    # Fit the table
    try:
        table = read_conversion_table(arguments.table)
        conversion, residual = fit_conversion(table)
    except ConversionError as error:
        print(f"fit_conversion: FAIL {error}", file=sys.stderr)
        return 1
    temperatures = table.temperatures
    print(f"fit_conversion: {temperatures.size} rows from "
          f"{temperatures[0]:.1f} to {temperatures[-1]:.1f} C")
    print(f"fit_conversion: c0 = {conversion.c0:.6f}, c1 = {conversion.c1:.6f}, "
          f"c2 = {conversion.c2:.6f}")
    for temperature, ratio in zip(temperatures, table.ratios):
        print(f"fit_conversion: {temperature:7.1f} C, x {ratio:.6f}, "
              f"residual {float(conversion.temperature(ratio)) - temperature:+.4f} K")
    print(f"fit_conversion: largest residual {residual:.4f} K")

    # Write the coefficient file
    content = {
        "generated_by": "scripts/fit_conversion.py",
        "source_table": display_path(arguments.table),
        "source_note": table_note(arguments.table),
        "form": "T_c = c0 + c1 x + c2 x^2 with x = window_ratio N / N_verify",
        "reference_temperature_c": REFERENCE_TEMPERATURE_C,
        "window_ratio": WINDOW_RATIO,
        "coefficients": {"c0": conversion.c0, "c1": conversion.c1,
                         "c2": conversion.c2},
        "rows": int(temperatures.size),
        "largest_residual_k": round(residual, 6),
    }
    arguments.output.write_text(json.dumps(content, indent=2) + "\n", encoding="utf-8")
    print(f"fit_conversion: wrote {display_path(arguments.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
