#!/usr/bin/env python3
"""Trim bench."""

import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from thermo import conversion, trim  # noqa: E402
from thermo.frequency import FrequencyError, crossing_times  # noqa: E402
from thermo.spice import Session, SpiceError  # noqa: E402

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONFIGURATION = ROOT / "signoff" / "thermo.toml"
KIT_FILE = re.compile(r"/libs\.(tech|ref)/")

# Levels above the listed cells, which the bench's own deck includes
LEVELS_ABOVE = ("relax_osc", "thermo_top")
CORE = "ptat_core"

# Keys that make signoff simulate a cell's extracted netlist in place of its schematic
LAYOUT_KEYS = ("layout", "extracted", "parasitics")

TRIM_TEMPERATURE_C = 27.0
TRIM_SUPPLY_V = 1.2
TEMPERATURES_C = {"cold": -20.0, "room": 27.0, "hot": 125.0}
SUPPLIES_V = {"low": 1.08, "high": 1.32}
ERROR_LIMIT_C = 2.5

# Frequency over two periods from the second rise of clk_out
# The operating point starts the oscillator with its capacitors discharged and its
# latch set, about one period before the first rise. The period after the first rise
# still runs up to 0.1 % fast at 125 C, so it is left out. scripts/trim_measurement.py
# checks these periods against a run ten times longer.
FIRST_RISE = 2
MEASURED_PERIODS = 2
TIME_STEP = "0.1n"
MAX_STEP = "0.2n"

# Rise k comes k + 0.04 periods after the start, so a run stops 0.4 periods
# after the last rise at the estimated frequency, less a margin for the estimate.
RUN_SLACK_PERIODS = 0.4
ESTIMATE_MARGIN = 0.96

# Lowest plausible frequency at 27 C and the middle code, for the first run
FIRST_ESTIMATE_HZ = 10.0e6

# A run too short for its rises is repeated once, sized from the rises it has.
LEAST_RISES_TO_RESIZE = 2

# Supply-ramp start at the slow corner
RAMP_CORNER = "slow"
RAMP_TEMPERATURE_C = -20.0
RAMP_SUPPLY_V = 1.08
RAMP_S = 10e-6
RAMP_RUN_S = 20e-6
RAMP_WINDOW_S = 2e-6
RAMP_LEAST_RISES = 3
START_TOLERANCE = 0.01

# Shifts of the gate-line and core-node start values, tried in turn when an operating
# point fails
# Newton's method fails from some start values and not from others in a few mismatch
# samples. The core check still judges whichever point results.
START_SHIFTS_V = tuple((gate, core) for core in (0.0, 0.02, -0.02, 0.04, -0.04)
                       for gate in (0.0, -0.05, 0.1, 0.05, -0.1))

OPERATING_POINT_FAILURE = "operating point could not be simulated"

# Junction conductances for the operating point, ngspice's default first
# With the steering pair, the operating point at the slow corner fails for some samples and
# conditions and converges after a small change of the solver's path, so a failed one is
# tried again with gmin off its default at each start value. A conductance of 10 pS across
# each junction moves the ramp's current by under 10 ppm.
GMIN_TRIES = ("1e-12", "3e-12", "1e-11", "2e-12", "5e-13", "1e-13")

# ngspice's words for a transient that did not converge, or a process that stopped
CONVERGENCE_FAILURE = ("Timestep too small", "simulation(s) aborted", "doAnalyses",
                       "ngspice stopped", "ngspice has stopped")

# Core operating-point check
EMISSION = 1.018
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
AREA_RATIO = 24
CORE_RATIO_RANGE = (0.7, 1.3)
# A loop that does not regulate reads tens of mV. A mismatch sample at three times the
# specification's offset sigma of 0.35 mV reads over 1 mV at 125 C, so the bound is 2 mV.
LOOP_OFFSET_LIMIT_MV = 2.0
GATE_HEADROOM_V = 0.15
TEMPERATURE_TOLERANCE_K = 0.01
SUPPLY_TOLERANCE_V = 0.01

SAVED = ("v(clk_out)", "v(kelvin)", "v(vdd)", "v(xtop.xcore.e24)", "v(xtop.xcore.a)",
         "v(xtop.xcore.b)", "v(xtop.pgate)")
WAVEFORM_FILE = "clock.txt"


class BenchError(RuntimeError):
    """Raised when a run fails its check or gives no figure."""


def progress(text):
    print(f"trim: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


DECK = """Trim bench at one corner and sample
.include "{header}"
.include "{netlist}"
.include "{start_values}"
.include "{node_shunt}"
{standard_cells}{levels_above}

* Every source ramps from 0 at t = 0 when ramp = 1, and is flat when ramp = 0.
.param ramp=0 gateshift=0 coreshift=0 bit7=1 bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

* supply through its source resistance
VSUP supply 0 PWL(0 {{vdd*(1-ramp)}} {ramp_s} {{vdd}})
RSUP supply vdd 2

* threshold from the bench reference through its source resistance
VREFS refsrc 0 {{vref}}
RREF refsrc vref 10k

* dither line held low through its driver's resistance
VDITHS dithsrc 0 0
RDITH dithsrc dith 1k

* trim register outputs
{trim_sources}
* sensor and the counter's clock input
XTOP vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dith clk_out thermo_top
XLOAD load_out clk_out vdd 0 sg13g2_buf_1
CWL clk_out 0 20f

* absolute temperature as a node voltage
BKELVIN kelvin 0 V=temper+273.15

* start values for the loop and the oscillator, following the supply and the temperature
.nodeset v(xtop.pgate)={{(vdd-0.52+gateshift)*(1-ramp)}}
+ v(xtop.xcore.a)={{(core_guess+coreshift)*(1-ramp)}}
+ v(xtop.xcore.b)={{(core_guess+coreshift)*(1-ramp)}}
+ v(xtop.xcore.e24)={{e24_guess*(1-ramp)}}
+ v(xtop.ibias)={{0.45*(1-ramp)}} v(xtop.rdy)={{vdd*(1-ramp)}}
+ v(xtop.iosc)={{0.65*(1-ramp)}} v(xtop.xosc.xramp.glevel)={{0.2*(1-ramp)}}
+ v(xtop.xosc.xramp.gate1)={{vdd*(1-ramp)}} v(xtop.xosc.xramp.gate2)={{0.2*(1-ramp)}}
+ v(xtop.xosc.xramp.steer1)=0 v(xtop.xosc.xramp.steer2)={{vdd*(1-ramp)}}
+ v(xtop.xosc.xramp.reset1)={{vdd*(1-ramp)}} v(xtop.xosc.xramp.reset2)=0
+ v(xtop.xosc.above1)=0 v(xtop.xosc.above2)=0
+ v(xtop.xosc.xa1.first)={{vdd*(1-ramp)}} v(xtop.xosc.xa1.second)=0
+ v(xtop.xosc.xa1.third)={{vdd*(1-ramp)}} v(xtop.xosc.xa2.first)={{vdd*(1-ramp)}}
+ v(xtop.xosc.xa2.second)=0 v(xtop.xosc.xa2.third)={{vdd*(1-ramp)}}
.ic v(xtop.xosc.q)={{vdd*(1-ramp)}} v(xtop.xosc.qb)=0 v(xtop.xosc.ramp1)=0 v(xtop.xosc.ramp2)=0
.end
"""

TRIM_SOURCE = """VT{bit} bit{bit} 0 PWL(0 {{vdd*(1-ramp)*bit{bit}}} {ramp_s} {{vdd*bit{bit}}})
RT{bit} bit{bit} trim{bit} 1k
"""


def level_file(level, root=ROOT):
    return Path(root) / "cells" / f"{level}.sp"


def write_deck(path, header, netlist, pdk_root):
    """Write the bench deck around the signoff header, the listed cells and the levels above."""
    header = Path(header)
    standard_cells = ""
    if "sg13g2_stdcell" not in header.read_text(errors="replace"):
        standard_cells = f'.include "{Path(pdk_root) / STANDARD_CELLS}"\n'
    levels_above = "\n".join(f'.include "{level_file(level)}"' for level in LEVELS_ABOVE)
    sources = "".join(TRIM_SOURCE.format(bit=bit, ramp_s=RAMP_S) for bit in reversed(range(8)))
    Path(path).write_text(DECK.format(header=header, netlist=netlist,
                                      standard_cells=standard_cells, levels_above=levels_above,
                                      ramp_s=RAMP_S, trim_sources=sources,
                                      start_values=ROOT / "bench" / "start_values.inc",
                                      node_shunt=ROOT / "bench" / "node_shunt.inc"))


def spice_lines(path, parents=()):
    """Return the lines of a SPICE file and of the project files that it includes.

    Continuations are joined, and comments, blank lines and case are dropped. Files
    of the kit are not read, since they define none of the project's cells.
    """
    path = Path(path).resolve()
    if path in parents:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from None
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s(\$|;).*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines = []
    for line in joined:
        match = re.match(r"""(?i)^\.inc(?:lude)?\s+["']?([^"'\s]+)""", line)
        if not match:
            lines.append(" ".join(line.lower().split()))
            continue
        included = Path(os.path.expandvars(match[1]))
        if not included.is_absolute():
            included = path.parent / included
        if not KIT_FILE.search(str(included)):
            lines += spice_lines(included, (*parents, path))
    return lines


def subcircuits(lines):
    """Return (name, ports, body) for every .subckt in the lines, in order."""
    found, current = [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {current[0]} holds .subckt {words[1:2]}")
            if len(words) < 2:
                raise BenchError("a .subckt line names no subcircuit")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = (words[1], tuple(ports), [])
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            found.append((current[0], current[1], tuple(current[2])))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return found


def called(line):
    """Return the subcircuit that an instance line calls."""
    words = [word for word in line.split() if word != "params:" and "=" not in word]
    return words[-1]


def read_configuration(path=CONFIGURATION):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read {path}: {error}") from None


def netlist_kind(configuration, cell=CORE):
    """Return 'schematic' or 'extracted' for a cell, as the configuration gives it, and its file."""
    library = configuration.get("library", {})
    settings = {key: library.get(key, "") for key in ("schematic", *LAYOUT_KEYS)}
    for entry in configuration.get("cell", []):
        if entry.get("name") == cell:
            settings |= {key: entry[key] for key in settings if key in entry}
    settings = {key: value.format(cell=cell) if isinstance(value, str) else value
                for key, value in settings.items()}
    if cell not in library.get("cells", []) and \
            not any(entry.get("name") == cell for entry in configuration.get("cell", [])):
        raise BenchError(f"the configuration does not list {cell}")
    for key in LAYOUT_KEYS:
        if settings[key]:
            return "extracted", str(settings[key])
    if not settings["schematic"]:
        raise BenchError(f"the configuration gives {cell} neither a schematic nor a layout")
    return "schematic", settings["schematic"]


def check_netlist(netlist, configuration, root=ROOT):
    """Check that the deck defines the core once, as the configuration gives it.

    Return the kind of netlist ('schematic' or 'extracted') and its source.
    """
    listed = set(configuration.get("library", {}).get("cells", []))
    listed |= {entry.get("name") for entry in configuration.get("cell", [])}

    # Refuse a level above that is listed or that defines a listed cell
    above = []
    for level in LEVELS_ABOVE:
        if level in listed:
            raise BenchError(f"{level} is a listed cell, so the bench would define it twice")
        defined = subcircuits(spice_lines(level_file(level, root)))
        if [name for name, _, _ in defined] != [level]:
            raise BenchError(f"cells/{level}.sp defines {[name for name, _, _ in defined]}, "
                             f"not {level} alone")
        above.append(level)

    # Find the core in the netlist, exactly once
    given = subcircuits(spice_lines(netlist))
    cores = [entry for entry in given if entry[0] == CORE]
    if len(cores) != 1:
        raise BenchError(f"the netlist {netlist} defines {CORE} {len(cores)} times, not once")
    twice = sorted(name for name in {entry[0] for entry in given} & set(above))
    if twice:
        raise BenchError(f"the netlist {netlist} defines {', '.join(twice)}, "
                         "which the bench includes too")

    # Compare it with the schematic
    kind, source = netlist_kind(configuration)
    schematic_file = root / configuration.get("library", {}).get("schematic", "").format(cell=CORE)
    drawn = subcircuits(spice_lines(schematic_file))
    schematic = [entry for entry in drawn if entry[0] == CORE]
    if len(schematic) != 1:
        raise BenchError(f"{schematic_file} defines {CORE} {len(schematic)} times, not once")
    same = cores[0][2] == schematic[0][2]
    if kind == "schematic" and not same:
        raise BenchError(f"the netlist's {CORE} differs from its schematic {schematic_file}")
    if kind == "extracted":
        children = {name for name, _, _ in drawn if name != CORE}
        calls = {called(line) for line in cores[0][2] if line.startswith("x")}
        if same or calls & children:
            raise BenchError(f"the configuration gives {CORE} the layout {source}, and the "
                             f"netlist holds its schematic")
    if cores[0][1] != schematic[0][1]:
        raise BenchError(f"the netlist's {CORE} has the ports {' '.join(cores[0][1])}, "
                         f"not {' '.join(schematic[0][1])}")
    return kind, source


def rise_frequency(time, voltage, threshold, periods=MEASURED_PERIODS):
    """Return the frequency over a number of periods from the first rising crossing counted."""
    rises = crossing_times(time, voltage, threshold, "rising")
    needed = FIRST_RISE + periods
    if rises.size < needed:
        raise FrequencyError(f"found {rises.size} rising crossings of {threshold:.3f} V, "
                             f"and {needed} are needed")
    first = rises[FIRST_RISE - 1]
    last = rises[needed - 1]
    return periods / (last - first)


def window_frequency(time, voltage, threshold, start_s):
    """Return the mean frequency of the rising crossings after start_s, or 0."""
    rises = crossing_times(time, voltage, threshold, "rising")
    rises = rises[rises >= start_s]
    if rises.size < RAMP_LEAST_RISES:
        return 0.0
    return (rises.size - 1) / (rises[-1] - rises[0])


def started(ramp_frequency, reference_frequency):
    """Tell whether a ramp start runs within 1 % of the reference frequency."""
    if not reference_frequency > 0.0:
        raise BenchError(f"reference frequency {reference_frequency!r} is not positive")
    return ramp_frequency > 0.0 and \
        abs(ramp_frequency / reference_frequency - 1.0) <= START_TOLERANCE


def run_length(estimate_hz, periods=MEASURED_PERIODS):
    """Return the transient length that measures a number of periods at a frequency estimate."""
    if not estimate_hz > 0.0 or not math.isfinite(estimate_hz):
        raise BenchError(f"frequency estimate {estimate_hz!r} is not positive")
    return (FIRST_RISE + periods + RUN_SLACK_PERIODS) / (estimate_hz * ESTIMATE_MARGIN)


def expected_frequency(frequency_27c, temperature_c):
    """Estimate the frequency at a temperature from the one at 27 C, as PTAT."""
    return frequency_27c * (temperature_c + 273.15) / (TRIM_TEMPERATURE_C + 273.15)


def largest_error(errors):
    """Return the error of largest magnitude, with its sign, and its key."""
    if not errors:
        raise BenchError("no error to judge")
    key = max(errors, key=lambda name: abs(errors[name]))
    if not math.isfinite(errors[key]):
        raise BenchError(f"error at {key} is {errors[key]!r}")
    return key, errors[key]


def check_core(values, temperature_c, supply_v, label):
    """Compare the starting point of a run with the core's design point."""
    kelvin = values["v(kelvin)[0]"]
    if abs(kelvin - (temperature_c + 273.15)) > TEMPERATURE_TOLERANCE_K:
        raise BenchError(f"{label}: the circuit runs at {kelvin - 273.15:.3f} C, "
                         f"not {temperature_c} C")
    if abs(values["v(vdd)[0]"] - supply_v) > SUPPLY_TOLERANCE_V:
        raise BenchError(f"{label}: vdd is {values['v(vdd)[0]']:.4f} V, not {supply_v} V")

    # Compare the core with its design point
    delta_vbe = EMISSION * BOLTZMANN * kelvin / CHARGE * math.log(AREA_RATIO)
    core_ratio = values["v(xtop.xcore.e24)[0]"] / delta_vbe
    loop_offset_mv = 1000.0 * (values["v(xtop.xcore.a)[0]"] - values["v(xtop.xcore.b)[0]"])
    pgate = values["v(xtop.pgate)[0]"]
    headroom = min(pgate, values["v(vdd)[0]"] - pgate)
    if not CORE_RATIO_RANGE[0] <= core_ratio <= CORE_RATIO_RANGE[1]:
        raise BenchError(f"{label}: core_ratio {core_ratio:.4f} is outside "
                         f"{CORE_RATIO_RANGE[0]}..{CORE_RATIO_RANGE[1]}")
    if not abs(loop_offset_mv) <= LOOP_OFFSET_LIMIT_MV:
        raise BenchError(f"{label}: loop_offset_mv {loop_offset_mv:.4f} exceeds "
                         f"{LOOP_OFFSET_LIMIT_MV} mV")
    if not headroom >= GATE_HEADROOM_V:
        raise BenchError(f"{label}: gate_headroom {headroom:.4f} V is under {GATE_HEADROOM_V} V")
    return core_ratio, loop_offset_mv, headroom


@dataclass
class Condition:
    temperature_c: float
    supply_v: float
    code: int
    ramp: int = 0


class Sensor:
    """The sensor in one ngspice session, run at one condition at a time."""

    def __init__(self, session, folder):
        self.session = session
        self.folder = Path(folder)
        self.applied = {}

    def prepare(self):
        # Check that signoff's start-up file reached ngspice
        threads = self.session.command("echo $num_threads")
        if [line.strip() for line in threads if line.strip()] != ["1"]:
            raise BenchError(f"ngspice runs with num_threads {threads}, not 1, "
                             "so its start-up file did not load")
        self.session.command("save " + " ".join(SAVED))

    def _apply(self, condition):
        # Change only the parameters that differ, then rebuild the circuit
        wanted = {"vdd": condition.supply_v, "ramp": condition.ramp,
                  "celsius": condition.temperature_c, "gateshift": 0.0, "coreshift": 0.0}
        wanted |= {f"bit{7 - index}": value
                   for index, value in enumerate(trim.code_bits(condition.code))}
        for name, value in wanted.items():
            if self.applied.get(name) != value:
                self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        self.session.command(f"option temp={condition.temperature_c}")
        self.applied = wanted
        self.temperature_c = condition.temperature_c

    def _shift_start(self, shift_v):
        self.session.command(f"alterparam gateshift={shift_v[0]}")
        self.session.command(f"alterparam coreshift={shift_v[1]}")
        self.session.command("reset")
        self.session.command(f"option temp={self.temperature_c}")
        self.applied["gateshift"], self.applied["coreshift"] = shift_v

    def _run(self, stop_s):
        stop_s = float(f"{stop_s:.4e}")

        # Stop ngspice from replacing a failed operating point with a transient one
        self.session.command("optran 1 1 1 0 10u 0")

        # Try other junction conductances, then the next start values, after a failed
        # operating point
        shifts = [(self.applied["gateshift"], self.applied["coreshift"])]
        shifts += [shift for shift in START_SHIFTS_V if shift not in shifts]
        attempts = [(shift_v, gmin) for shift_v in shifts for gmin in GMIN_TRIES]
        for index, (shift_v, gmin) in enumerate(attempts):
            if index:
                progress(f"operating point failed, starting the gate line {shift_v[0]:+g} V "
                         f"and the core nodes {shift_v[1]:+g} V from their guesses, with gmin "
                         f"{gmin}")
                if shift_v != (self.applied["gateshift"], self.applied["coreshift"]):
                    self._shift_start(shift_v)
            self.session.command(f"option gmin={gmin}")
            self.session.command("destroy all")
            try:
                self.session.command(f"tran {TIME_STEP} {stop_s:.4e} 0 {MAX_STEP}")
                break
            except SpiceError as error:
                if OPERATING_POINT_FAILURE not in str(error) or self.applied["ramp"] \
                        or index == len(attempts) - 1:
                    raise

        # Make sure the run is a new one that reached its end
        plot = [line.strip() for line in self.session.command("echo $curplot") if line.strip()]
        if not plot or not plot[-1].startswith("tran"):
            raise BenchError(f"the transient left no plot (current plot {plot})")
        end = self.session.values(["time[length(time)-1]"])["time[length(time)-1]"]
        if end < stop_s * (1.0 - 1e-6):
            raise BenchError(f"the transient stopped at {end:.4e} s, before {stop_s:.4e} s")

    def _waveform(self):
        path = self.folder / WAVEFORM_FILE
        path.unlink(missing_ok=True)
        self.session.command(f"wrdata {path} v(clk_out)")
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"can't read the waveform {path}: {error}") from None
        if data.shape[0] < 2 or data.shape[1] < 2:
            raise BenchError(f"the waveform {path} holds {data.shape[0]} rows")
        return data[:, 0], data[:, 1]

    def frequency(self, label, condition, estimate_hz, periods=MEASURED_PERIODS):
        """Run to the last rise of clk_out that a measurement needs, check the core and
        return the frequency."""
        self._apply(condition)
        threshold = condition.supply_v / 2.0
        stop_s = run_length(estimate_hz, periods)
        for attempt in range(2):
            cpu_before = self.session.cpu_so_far()
            self._run(stop_s)

            # Check the starting point
            values = self.session.values([f"{name}[0]" for name in SAVED[1:]])
            check_core(values, condition.temperature_c, condition.supply_v, label)

            # Measure, or size a second run from the rises seen
            time, voltage = self._waveform()
            try:
                frequency = rise_frequency(time, voltage, threshold, periods)
            except FrequencyError as error:
                rises = crossing_times(time, voltage, threshold, "rising")
                if attempt or rises.size < LEAST_RISES_TO_RESIZE:
                    raise BenchError(f"{label}: {error} in {stop_s * 1e6:.3f} us") from None
                seen = (rises.size - 1) / (rises[-1] - rises[0])
                progress(f"{label}: {rises.size} rises in {stop_s * 1e6:.3f} us, "
                         f"running again for {seen / 1e6:.3f} MHz")
                stop_s = run_length(seen, periods)
                continue
            progress(f"{label}: {condition.temperature_c:g} C, {condition.supply_v:g} V, "
                     f"code {condition.code}, {frequency / 1e6:.6f} MHz, "
                     f"{stop_s * 1e6:.3f} us, "
                     f"{self.session.cpu_so_far() - cpu_before:.1f} CPU-s")
            return frequency
        raise BenchError(f"{label}: no frequency")

    def ramp_start(self):
        """Start from a supply ramp and return the frequency in the last 2 us, or 0."""
        condition = Condition(RAMP_TEMPERATURE_C, RAMP_SUPPLY_V, trim.CODE_MIDDLE, ramp=1)
        self._apply(condition)
        cpu_before = self.session.cpu_so_far()

        # Count a run that does not converge as a part that did not start
        try:
            self._run(RAMP_RUN_S)
        except (SpiceError, BenchError) as error:
            if isinstance(error, SpiceError) and \
                    not any(words in str(error) for words in CONVERGENCE_FAILURE):
                raise
            progress("ramp start did not run to its end, so it counts as not started "
                     "(ngspice's message is in its log)")
            return 0.0
        time, voltage = self._waveform()
        frequency = window_frequency(time, voltage, condition.supply_v / 2.0,
                                     RAMP_RUN_S - RAMP_WINDOW_S)
        progress(f"ramp start: {frequency / 1e6:.6f} MHz in the last "
                 f"{RAMP_WINDOW_S * 1e6:g} us, "
                 f"{self.session.cpu_so_far() - cpu_before:.1f} CPU-s")
        return frequency


def trim_part(sensor, seed):
    """Run the production trim at 27 C and 1.2 V and return it with its frequencies."""
    measured = []

    def frequency_at_code(code):
        if measured:
            estimate = measured[0] * trim.count_at_code(1.0, code)
        else:
            estimate = FIRST_ESTIMATE_HZ
        label = "verify" if measured else "middle"
        condition = Condition(TRIM_TEMPERATURE_C, TRIM_SUPPLY_V, code)
        measured.append(sensor.frequency(label, condition, estimate))
        return measured[-1]

    result = trim.run_trim(frequency_at_code, seed)
    return result, measured[0], measured[-1]


def read_environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SIGNOFF_SEED", "SPICE_USERINIT_DIR", "PDK_ROOT")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise BenchError(f"the environment lacks {', '.join(missing)}")
    environment = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise BenchError(f"{name} names no file: {environment[name]}")
    start_up = Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not start_up.is_file() or "osdi" not in start_up.read_text(errors="replace"):
        raise BenchError(f"{start_up} is missing or loads no osdi model")
    seed = environment["SIGNOFF_SEED"]
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED {seed!r} is not a number")
    environment["seed"] = int(seed) if seed else 0
    return environment


def run_sample(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    deck = folder / "trim.sp"

    # Check that the netlist gives the core that the configuration names
    kind, source = check_netlist(environment["SIGNOFF_NETLIST"], read_configuration())
    described = {"schematic": "the schematic", "extracted": "extracted from the layout"}[kind]
    progress(f"{CORE} is {described} {source}, defined once in the netlist")
    figure("netlist_extracted", int(kind == "extracted"))

    write_deck(deck, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
               environment["PDK_ROOT"])
    progress(f"corner {corner}, seed {environment['seed']}, deck {deck}")
    session = Session(deck, folder / "trim.log", cwd=folder)
    cpu_seconds = 0.0
    try:
        sensor = Sensor(session, folder)
        sensor.prepare()

        # Start from a supply ramp at the slow corner
        ramp_started = None
        if corner == RAMP_CORNER:
            ramp_frequency = sensor.ramp_start()
            if not session.running():
                cpu_seconds += session.close()
                progress("ngspice stopped in the ramp start, so a new process runs the rest")
                session = Session(deck, folder / "trim_after_ramp.log", cwd=folder)
                sensor = Sensor(session, folder)
                sensor.prepare()
            reference = sensor.frequency(
                "ramp reference", Condition(RAMP_TEMPERATURE_C, RAMP_SUPPLY_V, trim.CODE_MIDDLE),
                expected_frequency(FIRST_ESTIMATE_HZ, RAMP_TEMPERATURE_C))
            ramp_started = started(ramp_frequency, reference)
            figure("ramp_frequency_mhz", f"{ramp_frequency / 1e6:.6f}")
            figure("ramp_reference_mhz", f"{reference / 1e6:.6f}")
            figure("ramp_started", int(ramp_started))

        # Trim at 27 C
        result, middle, verify = trim_part(sensor, environment["seed"])
        figure("middle_frequency_mhz", f"{middle / 1e6:.6f}")
        figure("n_mid", result.n_mid)
        figure("code", result.code)
        figure("code_saturated", int(result.saturated))
        figure("verify_frequency_mhz", f"{verify / 1e6:.6f}")
        figure("n_verify", result.n_verify)

        # Read every temperature at both supply ends
        fixed = conversion.load_conversion()
        errors = {}
        for temperature_name, temperature in TEMPERATURES_C.items():
            for supply_name, supply in SUPPLIES_V.items():
                label = f"{temperature_name}_{supply_name}"
                frequency = sensor.frequency(
                    label, Condition(temperature, supply, result.code),
                    expected_frequency(verify, temperature))
                count = 2.0 * frequency * trim.NORMAL_WINDOW_S
                reading = conversion.count_to_temperature(count, result.n_verify,
                                                          conversion=fixed)
                errors[label] = reading - temperature
                figure(f"frequency_{label}_mhz", f"{frequency / 1e6:.6f}")
                figure(f"count_{label}", f"{count:.4f}")
                figure(f"error_{label}_c", f"{errors[label]:.4f}")
    finally:
        cpu_seconds += session.close()
        figure("ngspice_cpu_s", f"{cpu_seconds:.1f}")

    # Judge the sample
    worst, error = largest_error(errors)
    progress(f"largest error {error:+.4f} C at {worst}")
    figure("error_c", f"{abs(error):.4f}")
    if ramp_started is not None:
        figure("cold_ok", int(ramp_started and abs(error) <= ERROR_LIMIT_C))


def main():
    try:
        run_sample(read_environment())
    except (BenchError, SpiceError, FrequencyError, trim.TrimError,
            conversion.ConversionError, OSError) as error:
        print(f"Error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
