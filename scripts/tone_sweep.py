#!/usr/bin/env python3
"""Tone sweep with the dither."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

# Keep numpy's libraries on one core
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from thermo import tone  # noqa: E402

INPUT_NAME = "tone_inputs.json"
INPUT_KEYS = ("count", "counts_per_kelvin", "step_halfperiods", "jitter_window_halfperiods")

DESCRIPTION = """\
Run the tone rows' sweep of thermo.tone.dither_sweep at one or more
temperatures, with and without the jitter estimate, and print the worst and
rms errors by tone.

Give the figures on the command line, one value per temperature, or give
tone_inputs.json files, or folders to search for them. The model bench writes
one such file into each corner's run folder. It holds one entry per
temperature in C, for example

  {"27": {"count": 502.3, "counts_per_kelvin": 1.6,
          "step_halfperiods": 0.00909, "jitter_window_halfperiods": 0.034}}
"""


class InputError(ValueError):
    """Raised on figures that the sweep can't use."""


def progress(text):
    print(f"tone_sweep: {text}", flush=True)


def figure_value(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{where}: {name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise InputError(f"{where}: {name} must be finite, got {value!r}")
    return float(value)


def read_inputs(path):
    """Return the sweeps that one tone_inputs.json asks for."""
    try:
        content = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    if not isinstance(content, dict) or not content:
        raise InputError(f"{path}: expected an object with one entry per temperature")

    # Read each temperature's figures
    label = str(path.parent.relative_to(ROOT) if path.is_relative_to(ROOT) else path.parent)
    entries = []
    for key, figures in content.items():
        try:
            temperature = float(key)
        except ValueError:
            raise InputError(f"{path}: key {key!r} is not a temperature in C") from None
        where = f"{path} at {key} C"
        if not isinstance(figures, dict):
            raise InputError(f"{where}: expected an object of figures, got {figures!r}")
        missing = [name for name in INPUT_KEYS if name not in figures]
        unknown = [name for name in figures if name not in INPUT_KEYS]
        if missing or unknown:
            raise InputError(f"{where}: expected the figures {list(INPUT_KEYS)}, "
                             f"found {sorted(figures)}")
        values = [figure_value(figures[name], name, where) for name in INPUT_KEYS]
        entries.append((label, temperature, *values))
    return entries


def find_inputs(paths):
    """Return the tone_inputs.json files named or found under the folders."""
    files = []
    for path in paths:
        if path.is_dir():
            found = sorted(path.rglob(INPUT_NAME))
            if not found:
                raise InputError(f"no {INPUT_NAME} under {path}, so run the model bench first")
            files += found
        elif path.is_file():
            files.append(path)
        else:
            raise InputError(f"{path} does not exist, so run the model bench first")
    return files


def command_line_inputs(arguments):
    """Return the sweeps given by the figure options."""
    figures = (arguments.count, arguments.counts_per_kelvin, arguments.step,
               arguments.jitter)
    if any(values is None for values in figures):
        raise InputError("give --count, --counts-per-kelvin, --step and --jitter together, "
                         f"or {INPUT_NAME} files or folders")
    temperatures = arguments.temperature or [math.nan] * len(arguments.count)
    lengths = {len(values) for values in figures + (temperatures,)}
    if len(lengths) != 1:
        raise InputError("give one value per temperature to each figure option")
    return [("command line", temperature, *values)
            for temperature, *values in zip(temperatures, *figures)]


def sweep_name(label, temperature):
    return f"{label}, {temperature:g} C" if math.isfinite(temperature) else label


def run_sweep(label, temperature, count, counts_per_kelvin, step, jitter, dither):
    """Run one sweep, print its CPU time, and return its table rows and that time."""
    name = sweep_name(label, temperature)
    progress(f"{name}: {count:.3f} counts, {counts_per_kelvin:.4f} counts/K, step "
             f"{step:.6f} half-periods, jitter {jitter:.4f}, dither {'on' if dither else 'off'}")
    sweep = tone.dither_sweep(count, counts_per_kelvin, step, jitter, dither,
                              progress=lambda text: progress(f"  {text}"))
    progress(f"{name}, jitter {jitter:.4f}: {sweep.cases} cases in {sweep.cpu_s:.2f} CPU-s")
    rows = []
    for result in sweep.tones:
        worst = result.worst_amplitude_case
        rows.append({
            "source": label, "temperature_c": temperature, "count": count,
            "counts_per_kelvin": counts_per_kelvin, "step_halfperiods": step,
            "jitter_window_halfperiods": jitter, "dither": dither,
            "tone_hz": result.tone_hz, "cases": result.cases,
            "worst_amplitude_percent": result.worst_amplitude_percent,
            "worst_phase_deg": result.worst_phase_deg,
            "rms_amplitude_percent": result.rms_amplitude_percent,
            "rms_phase_deg": result.rms_phase_deg, "misses": result.misses,
            "worst_amplitude_fraction": worst.fraction,
            "worst_amplitude_tone_phase_deg": worst.tone_phase_deg,
            "worst_phase_fraction": result.worst_phase_case.fraction,
            "within_limits": result.within_limits, "meets_target": result.meets_target,
            "cpu_s": sweep.cpu_s,
        })
    return rows, sweep.cpu_s


def print_table(rows):
    width = max(len("source"), *(len(row["source"]) for row in rows))
    header = (f"{'source':<{width}} {'T C':>6} {'jitter':>7} {'tone Hz':>8} {'cases':>6} "
              f"{'worst %':>8} {'worst deg':>9} {'rms %':>6} {'rms deg':>7} {'misses':>6} "
              f"{'fraction':>8}  {'verdict':<14} {'CPU s':>6}")
    print(header)
    print("-" * len(header))
    for row in rows:
        verdict = ("target" if row["meets_target"] else
                   "limits" if row["within_limits"] else "misses limits")
        temperature = (f"{row['temperature_c']:g}" if math.isfinite(row["temperature_c"])
                       else "-")
        print(f"{row['source']:<{width}} {temperature:>6} "
              f"{row['jitter_window_halfperiods']:>7.4f} {row['tone_hz']:>8g} "
              f"{row['cases']:>6} {row['worst_amplitude_percent']:>8.2f} "
              f"{row['worst_phase_deg']:>9.2f} {row['rms_amplitude_percent']:>6.2f} "
              f"{row['rms_phase_deg']:>7.2f} {row['misses']:>6} "
              f"{row['worst_amplitude_fraction']:>8.2f}  {verdict:<14} {row['cpu_s']:>6.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("inputs", nargs="*", type=Path,
                        help=f"{INPUT_NAME} files, or folders to search for them")
    parser.add_argument("--temperature", nargs="+", type=float, help="temperatures in C")
    parser.add_argument("--count", nargs="+", type=float, help="trimmed mean counts")
    parser.add_argument("--counts-per-kelvin", nargs="+", type=float)
    parser.add_argument("--step", nargs="+", type=float,
                        help="dither step in half-periods per system-clock cycle")
    parser.add_argument("--jitter", nargs="+", type=float,
                        help="jitter in half-periods rms a window")
    parser.add_argument("--dither", choices=("on", "off"), default="on")
    parser.add_argument("--given-jitter-only", action="store_true",
                        help="skip the sweep with no jitter")
    parser.add_argument("--out", type=Path, help="write the table as JSON")
    parser.add_argument("--fail-on-miss", action="store_true",
                        help="exit 1 when a tone misses the specification's limits")
    arguments = parser.parse_args(argv)

    # Gather the figures
    try:
        if arguments.inputs and arguments.count is not None:
            raise InputError("give either figure options or input files, not both")
        if arguments.inputs:
            files = find_inputs(arguments.inputs)
            progress(f"{len(files)} input files: {', '.join(map(str, files))}")
            entries = [entry for path in files for entry in read_inputs(path)]
        else:
            entries = command_line_inputs(arguments)
    except InputError as error:
        progress(f"FAIL {error}")
        return 1

    # Run each temperature with no jitter and with its estimate
    dither = arguments.dither == "on"
    rows, cpu_s, sweeps = [], 0.0, 0
    for label, temperature, count, counts_per_kelvin, step, jitter in entries:
        jitters = [jitter] if arguments.given_jitter_only or jitter == 0.0 else [0.0, jitter]
        for value in jitters:
            try:
                sweep_rows, sweep_cpu_s = run_sweep(label, temperature, count,
                                                    counts_per_kelvin, step, value, dither)
            except tone.ToneError as error:
                progress(f"FAIL {sweep_name(label, temperature)}: {error}")
                return 1
            rows += sweep_rows
            cpu_s += sweep_cpu_s
            sweeps += 1

    # Report
    print_table(rows)
    progress(f"{sweeps} sweeps, {cpu_s:.2f} CPU-s in the sweeps")
    if arguments.out is not None:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(json.dumps(rows, indent=1) + "\n")
        progress(f"wrote {arguments.out}")
    misses = [row for row in rows if not row["within_limits"]]
    if misses:
        progress(f"{len(misses)} rows miss the specification's {tone.AMPLITUDE_LIMIT_PERCENT:g} % "
                 f"and {tone.PHASE_LIMIT_DEG:g} deg")
        if arguments.fail_on_miss:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
