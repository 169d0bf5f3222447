"""Kit corner decks."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "thermo.toml"
LIMITS = ROOT / "signoff" / "thermo.limits.toml"

MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI_FOLDER = "ihp-sg13g2/libs.tech/ngspice/osdi"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")

# Keys that make signoff simulate a cell's extracted netlist in place of its schematic
LAYOUT_KEYS = ("layout", "extracted", "parasitics")

INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I | re.M)


class CornerError(RuntimeError):
    """Raised when a corner deck can't be written."""


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"can't read {path}: {error}") from None


def pdk_root():
    try:
        root = Path(os.environ["PDK_ROOT"])
    except KeyError:
        raise CornerError("PDK_ROOT is not set") from None
    if not (root / MODEL_FOLDER).is_dir():
        raise CornerError(f"PDK_ROOT {root} holds no {MODEL_FOLDER}")
    return root


def corner(name, limits=None, **changes):
    """Return a corner of the limits file, with some of its conditions changed."""
    limits = read_toml(LIMITS) if limits is None else limits
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            found = dict(entry)
            break
    else:
        raise CornerError(f"{LIMITS.name} has no corner {name}")
    unknown = set(changes) - {"process", "vdd", "temp", "res", "cap", "hbt"}
    if unknown:
        raise CornerError(f"a corner has no condition {', '.join(sorted(unknown))}")
    found |= changes
    found.setdefault("res", "typ")
    found.setdefault("cap", "typ")
    found.setdefault("hbt", "typ")
    if found.get("process") not in PROCESSES:
        raise CornerError(f"corner {name}: process {found.get('process')!r} is none of {PROCESSES}")
    for part in ("res", "cap", "hbt"):
        if found[part] not in PASSIVE_CORNERS:
            raise CornerError(f"corner {name}: {part} {found[part]!r} is none of {PASSIVE_CORNERS}")
    for key in ("vdd", "temp"):
        if not isinstance(found.get(key), (int, float)) or isinstance(found.get(key), bool):
            raise CornerError(f"corner {name}: {key} {found.get(key)!r} is not a number")
    return found


def describe(corner):
    return (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"res {corner['res']}, cap {corner['cap']}, hbt {corner['hbt']}")


def model_sections(corner, mismatch=False):
    """Return the kit's corner files and their sections, as signoff loads them."""
    end = "_mismatch" if mismatch else ""
    diode = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    return (("cornerMOSlv.lib", f"mos_{corner['process']}{end}"),
            ("cornerMOShv.lib", f"mos_{corner['process']}{end}"),
            ("cornerRES.lib", f"res_{corner['res']}{end}"),
            ("cornerCAP.lib", f"cap_{corner['cap']}{end}"),
            ("cornerHBT.lib", f"hbt_{corner['hbt']}{end}"),
            ("cornerDIO.lib", f"dio_{diode}"))


def write_header(path, root, configuration, corner, seed=None):
    """Write the models, options, temperature and parameters of one corner.

    A seed of 1 or more loads the mismatch sections and draws that sample.
    """
    spice = configuration.get("spice", {})
    lines = [f"* {describe(corner)}" + (f", sample {seed}" if seed else "")]
    lines += [f".lib {root / MODEL_FOLDER / name} {section}"
              for name, section in model_sections(corner, seed is not None)]
    lines += [f".include {root / MODEL_FOLDER / 'sg13g2_bondpad.lib'}",
              f".option seed={seed or 1} {spice.get('options', '')}".rstrip(),
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines += [f'.include "{os.path.expandvars(include)}"' for include in spice.get("include", [])]
    Path(path).write_text("\n".join(lines) + "\n")


def listed_cells(configuration):
    library = configuration.get("library", {})
    cells = library.get("cells")
    if not cells or not library.get("schematic"):
        raise CornerError(f"{CONFIGURATION.name} lists no cells or schematic path")
    return list(cells)


def cell_setting(configuration, cell, key):
    """Return a cell's setting, from its [[cell]] entry or the library's default."""
    value = configuration.get("library", {}).get(key, "")
    for entry in configuration.get("cell", []):
        if entry.get("name") == cell and key in entry:
            value = entry[key]
    return value.format(cell=cell) if isinstance(value, str) else value


def absolute_includes(text, folder):
    """Return SPICE text whose relative .include paths point into folder."""
    def replace(match):
        path = Path(os.path.expandvars(match[1]))
        if not path.is_absolute():
            path = Path(folder) / path
        return f'.include "{path.resolve()}"'
    return INCLUDE.sub(replace, text)


def write_netlist(path, configuration, root, standard_cells=False):
    """Write the listed cells, as signoff gives a bench.

    A cell with an extracted netlist of the project's own is taken from it, as signoff
    takes it. A cell with a layout and no such netlist is refused, since its extraction
    comes from signoff alone.
    """
    texts = [f"* The cells of {CONFIGURATION.name}"]
    for cell in listed_cells(configuration):
        extracted = cell_setting(configuration, cell, "extracted")
        if extracted:
            netlist = ROOT / extracted
            if not netlist.is_file():
                raise CornerError(f"cell {cell} has no extracted netlist {netlist}; run make extracted")
            texts.append(netlist.read_text())
            continue
        if any(cell_setting(configuration, cell, key) for key in LAYOUT_KEYS):
            raise CornerError(f"{cell} has a layout in {CONFIGURATION.name} and no extracted "
                              "netlist of the project's own")
        schematic = ROOT / cell_setting(configuration, cell, "schematic")
        if not schematic.is_file():
            raise CornerError(f"cell {cell} has no schematic {schematic}")
        texts.append(absolute_includes(schematic.read_text(), schematic.parent))
    if standard_cells:
        texts.append(f'.include "{root / STANDARD_CELLS}"')
    Path(path).write_text("\n".join(texts) + "\n")


def write_start_up(folder, root):
    """Write ngspice's start-up file with one thread and the kit's osdi models."""
    models = sorted((root / OSDI_FOLDER).glob("*.osdi"))
    if not models:
        raise CornerError(f"no osdi model in {root / OSDI_FOLDER}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(folder, corner, seed=None, standard_cells=False):
    """Write header.spice, cells.spice and .spiceinit into folder and return their paths."""
    root = pdk_root()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    configuration = read_toml(CONFIGURATION)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    write_header(header, root, configuration, corner, seed)
    write_netlist(netlist, configuration, root, standard_cells)
    write_start_up(folder, root)
    return header, netlist
