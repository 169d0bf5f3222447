#!/usr/bin/env python3
"""Simulated netlist of the drawn core"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZE = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """Raised when the extracted netlist can't be read."""


def number(text):
    """Return a SPICE number such as 1.9p or 0.13197m as a float."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match or match[2].lower() not in SCALE:
        raise NetlistError(f"can't read the number {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def read(path):
    """Return the subcircuit header, its element lines and the ports, joining continuations."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    headers = [line for line in lines if line.lower().startswith(".subckt ")]
    if len(headers) != 1 or ".ends" not in text:
        raise NetlistError(f"{path} holds {len(headers)} subcircuits, not one")
    start = lines.index(headers[0])
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    return headers[0], body


def device(line):
    """Split an element line into its name, nodes, model and sizes."""
    words = line.split()
    sizes = OrderedDict()
    while words and SIZE.match(words[-1]):
        key, value = SIZE.match(words.pop()).groups()
        sizes[key.lower()] = value
    sizes = OrderedDict(reversed(list(sizes.items())))
    return words[0], words[1:-1], words[-1].lower(), sizes


def simplify(header, body):
    """Return the lines of the simulated netlist and a count of what was changed."""
    counts = {"fingers": 0, "mos": 0, "mos_dummies": 0, "resistor_dummies": 0,
              "bipolar_dummies": 0, "bipolars": 0, "floating_nets": 0, "floating_capacitors": 0}

    # Find the nets that hold no device
    # Each kit rppd leaves a piece of its body that Magic extracts as a net of its own,
    # held to ground by a 1e15 ohm resistor. These nets stall the operating point.
    floating = {line.split()[1] for line in body if line.startswith("Rfloat")}
    counts["floating_nets"] = len(floating)

    merged = OrderedDict()
    kept = []
    for line in body:
        if line.startswith("Rfloat"):
            continue

        # Drop capacitors to floating nets
        if line[0] in "Cc" and not line.startswith("X"):
            if set(line.split()[1:3]) & floating:
                counts["floating_capacitors"] += 1
                continue
            kept.append(line)
            continue
        if not line.startswith("X"):
            raise NetlistError(f"unexpected element: {line}")

        name, nodes, model, sizes = device(line)
        if set(nodes) & floating:
            raise NetlistError(f"{name} touches a net with no device")

        # Merge the fingers of each transistor
        if model in MOS_MODELS:
            drain, gate, source, bulk = nodes
            if drain == source:
                counts["mos_dummies"] += 1
                continue
            key = (model, tuple(sorted((drain, source))), gate, bulk, sizes["l"])
            entry = merged.setdefault(key, {"nodes": (drain, gate, source, bulk), "w": 0.0, "ng": 0,
                                            "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "name": name})
            flip = drain != entry["nodes"][0]
            entry["w"] += number(sizes["w"])
            entry["ng"] += int(float(sizes.get("ng", "1")))
            entry["as"] += number(sizes["ad" if flip else "as"])
            entry["ad"] += number(sizes["as" if flip else "ad"])
            entry["ps"] += number(sizes["pd" if flip else "ps"])
            entry["pd"] += number(sizes["ps" if flip else "pd"])
            counts["fingers"] += 1
            continue

        # Drop shorted dummies
        if model == "rppd" and nodes[0] == nodes[1]:
            counts["resistor_dummies"] += 1
            continue
        if model == "npn13g2":
            if nodes[0] == nodes[1] == nodes[2]:
                counts["bipolar_dummies"] += 1
                continue
            # Run the units without self-heating, as the schematic does
            sizes["selft"] = "0"
            counts["bipolars"] += 1
        kept.append(" ".join([name] + nodes + [model] + [f"{k}={v}" for k, v in sizes.items()]))

    # Write one device for each merged transistor
    devices = []
    for (model, _, _, _, length), entry in merged.items():
        counts["mos"] += 1
        drain, gate, source, bulk = entry["nodes"]
        devices.append(f"{entry['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={entry['w'] * 1e6:.6g}u l={length} ng={entry['ng']} "
                       f"as={entry['as'] * 1e12:.6g}p ad={entry['ad'] * 1e12:.6g}p "
                       f"ps={entry['ps'] * 1e6:.6g}u pd={entry['pd'] * 1e6:.6g}u pre_layout=0")
    lines = [header] + devices + kept + [".ends"]
    return lines, counts


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("output", help="netlist that the benches simulate")
    options = parser.parse_args(arguments)
    try:
        print(f"reading {options.extracted}", flush=True)
        header, body = read(options.extracted)
        lines, counts = simplify(header, body)
    except (OSError, NetlistError, KeyError, StopIteration) as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    title = f"* ptat_core as drawn, written by layout/netlist.py from {Path(options.extracted).name}"
    output.write_text("\n".join([title] + lines) + "\n")
    print(f"merged {counts['fingers']} fingers into {counts['mos']} transistors, "
          f"dropped {counts['mos_dummies']} transistor, {counts['resistor_dummies']} resistor and "
          f"{counts['bipolar_dummies']} bipolar dummies, set selft=0 on {counts['bipolars']} bipolars, "
          f"dropped {counts['floating_nets']} floating nets with {counts['floating_capacitors']} capacitors",
          flush=True)
    print(f"wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
