#!/usr/bin/env python3
"""Model bench."""

import importlib.util
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from thermo import jitter, model, tone, trim  # noqa: E402
import model_blocks as blocks  # noqa: E402
from thermo.frequency import FrequencyError, crossing_times  # noqa: E402
from thermo.spice import Session, SpiceError  # noqa: E402

# Share the trim bench's deck, netlist checks and operating-point retries
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)
BenchError = trim_bench.BenchError
Condition = trim_bench.Condition

CODE = 128
NOMINAL_SUPPLY_V = 1.2
CURRENT_TEMPERATURES_C = (-20.0, 10.0, 27.0, 50.0, 75.0, 100.0, 125.0)
BLOCK_TEMPERATURES_C = (-20.0, 27.0, 125.0)
COMPARE_TEMPERATURES_C = (-20.0, 10.0, 27.0, 75.0, 125.0)
ROOM_C = 27.0
SUPPLY_ENDS_V = (1.08, 1.32)

# Oscillator runs measure four periods from the second rise
MEASURED_PERIODS = 4
RUN_ATTEMPTS = 3

# The ramp bench runs three clock periods and measures the last charge of each ramp
RAMP_PERIODS = 3

# The dither runs measure eight periods, four cycles of the toggled dither line
DITHER_PERIODS = 8

# Noise analyses
NOISE_SWEEP = "dec 10 1 1g"
CURRENT_NOISE_HZ = 10e6
# The comparator's input noise is flat here, above its flicker corner and below its pole
COMPARATOR_WHITE_HZ = 10e6
POLY_NOISE_HZ = 1e6
POLY_TEST_CURRENT_A = 1e-6

OSCILLATOR_SAVED = ("v(clk_out)", "v(xtop.xosc.ramp1)", "v(xtop.xosc.ramp2)",
                    "v(xtop.xosc.xramp.steer1)", "v(xtop.xosc.xramp.steer2)", "v(vref)",
                    "i(v.xtop.viosc)")
WAVEFORM_FILE = "oscillator.txt"

# Seed of the jitter added to the tone records
TONE_SEED = 1

# Windows of each tone record written for the datasheet
RECORD_WINDOWS = 240


def progress(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


PROBE_TOP = "probe_top"

CORE_DECK = """Model bench, core and comparator at their operating points
.include "{header}"
.include "{netlist}"
.include "{start_values}"
{standard_cells}
.param gateshift=0 coreshift=0 ramp_hold={{vref/2}}

* supply through its source resistance
VSUP supply 0 {{vdd}} AC 1
RSUP supply vdd 2

* middle trim code from the register outputs
VHIGH high 0 {{vdd}}
RT7 high trim7 1k
RT6 0 trim6 1k
RT5 0 trim5 1k
RT4 0 trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* core with its oscillator leg steered into one ramp, held at the ramp's mean voltage
* The steering pair of osc_ramp sets the leg's drain as it does while the oscillator runs.
* q holds C2 charging, and the probe reads the current that reaches its ramp.
XCORE vdd 0 iosc ibias rdy pgate pgate trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_core
XRAMP iosc biasline vref rdy q qb dith ramp1 ramp2 vdd 0 osc_ramp
VRAMP rampsrc 0 {{ramp_hold}}
RRAMP rampsrc ramphold 1k
VIOSC ramp2 ramphold 0
HSENSE isense 0 VIOSC 1
VQ qsrc 0 {{vdd}}
RQ qsrc q 10k
RQB 0 qb 10k
RDITH 0 dith 1k
VREFS refsrc 0 {{vref}}
RREF refsrc vref 10k
XCV vref 0 cap_cmim w=30u l=30u
CWI iosc 0 10f
CRDY rdy 0 5f

* comparator bias diode of relax_osc, and one comparator balanced at the threshold
VIBIAS ibias biasline 0
XMB0 biasline biasline 0 0 sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
VCMP cin 0 {{vref}} AC 1
VCMN cref 0 {{vref}}
XCMP cin cref cout biasline vdd 0 osc_comparator
CCOUT cout 0 2f

* off discharge switch of the charging ramp, at the ramp's mean voltage, the leakage line
VLEAK ramp 0 {{vref/2}}
XDOFF ramp 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* one rppd segment for the noise check
IPOLY 0 poly DC {poly_current} AC 1
XPOLY poly 0 0 rppd w=2e-6 l=16.26e-6

* absolute temperature as a node voltage
BKELVIN kelvin 0 V=temper+273.15

.nodeset v(pgate)={{vdd-0.52+gateshift}} v(xcore.a)={{core_guess+coreshift}} v(q)={{vdd}} v(qb)=0
+ v(xcore.b)={{core_guess+coreshift}} v(xcore.e24)={{e24_guess}} v(ibias)=0.45
.end
"""


def probe_top(root=ROOT):
    """Return thermo_top with a zero-volt source in the oscillator leg, named probe_top."""
    lines = (Path(root) / "cells" / "thermo_top.sp").read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt thermo_top ")]
    legs = [index for index, line in enumerate(lines) if line.upper().startswith("XOSC IOSC ")]
    if len(heads) != 1 or len(legs) != 1:
        raise BenchError("cells/thermo_top.sp has no single .subckt line and XOSC iosc instance")
    lines[heads[0]] = lines[heads[0]].replace("thermo_top", PROBE_TOP, 1)
    lines[legs[0]] = "XOSC iosc_probe" + lines[legs[0]][len("XOSC iosc"):]
    lines.insert(legs[0], "VIOSC iosc iosc_probe 0")
    end = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    lines[end[0]] = f".ends {PROBE_TOP}"
    return "\n".join(lines) + "\n"


def write_oscillator_deck(path, environment):
    """Write the trim bench's deck with the probed top in place of thermo_top."""
    trim_bench.write_deck(path, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                          environment["PDK_ROOT"])
    text = Path(path).read_text()
    if text.count(" clk_out thermo_top\n") != 1:
        raise BenchError("the trim bench's deck has no single thermo_top instance")
    text = text.replace(" clk_out thermo_top\n", f" clk_out {PROBE_TOP}\n")
    text = text.replace("\n.end\n", "\n" + probe_top() + ".end\n")
    Path(path).write_text(text)


def standard_cells(environment):
    return blocks.standard_cells_line(environment["SIGNOFF_HEADER"], environment["PDK_ROOT"],
                                      trim_bench.STANDARD_CELLS)


def write_core_deck(path, environment):
    Path(path).write_text(CORE_DECK.format(
        header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
        standard_cells=standard_cells(environment),
        start_values=ROOT / "bench" / "start_values.inc", poly_current=POLY_TEST_CURRENT_A))


def read_columns(path, columns):
    """Read a wrdata file written with one scale column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape} values, not {columns} finite columns")
    return data


def check_threads(session):
    threads = session.command("echo $num_threads")
    if [line.strip() for line in threads if line.strip()] != ["1"]:
        raise BenchError(f"ngspice runs with num_threads {threads}, not 1")


def transient(session, stop_s, label):
    """Run one transient from a fresh operating point and check that it reached its end."""
    stop_s = float(f"{stop_s:.4e}")
    session.command("optran 1 1 1 0 10u 0")
    session.command("destroy all")
    session.command(f"tran {blocks.TIME_STEP} {stop_s:.4e} 0 {blocks.MAX_STEP}")
    end = session.values(["time[length(time)-1]"])["time[length(time)-1]"]
    if end < stop_s * (1.0 - 1e-6):
        raise BenchError(f"{label}: the transient stopped at {end:.4e} s, before {stop_s:.4e} s")


class CoreRuns:
    """Operating points and noise of the core at the ramp's mean voltage."""

    def __init__(self, session, folder, follow_node):
        self.session = session
        self.folder = Path(folder)
        self.follow_node = follow_node

    def operating_point(self, temperature_c, supply_v):
        """Return the oscillator leg's current and the node values of the core."""
        for name, value in (("celsius", temperature_c), ("vdd", supply_v)):
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        self.session.command(f"option temp={temperature_c}")
        self.session.command("destroy all")
        self.session.command("op")
        names = ["i(viosc)", "i(vibias)", "v(kelvin)", "v(vdd)", "v(xcore.a)", "v(xcore.b)",
                 "v(xcore.e24)", "v(pgate)", "i(vleak)", "v(poly)", "v(iosc)",
                 f"v({self.follow_node})"]
        values = self.session.values(names)
        values["follow"] = values.pop(f"v({self.follow_node})")

        # Check the operating point before using it
        if abs(values["v(kelvin)"] - (temperature_c + 273.15)) > trim_bench.TEMPERATURE_TOLERANCE_K:
            raise BenchError(f"the core runs at {values['v(kelvin)'] - 273.15:.3f} C, "
                             f"not {temperature_c} C")
        offset_mv = 1000.0 * (values["v(xcore.a)"] - values["v(xcore.b)"])
        if not abs(offset_mv) <= trim_bench.LOOP_OFFSET_LIMIT_MV:
            raise BenchError(f"loop offset {offset_mv:.3f} mV at {temperature_c} C and "
                             f"{supply_v} V, so the operating point is not the core's")
        headroom = min(values["v(pgate)"], values["v(vdd)"] - values["v(pgate)"])
        if not headroom >= trim_bench.GATE_HEADROOM_V:
            raise BenchError(f"gate headroom {headroom:.3f} V at {temperature_c} C")
        for name in ("i(viosc)", "i(vibias)"):
            if not values[name] > 0.0:
                raise BenchError(f"{name} is {values[name]!r} A at {temperature_c} C")
        return values

    def spectrum(self, output, source, names):
        """Run one noise analysis and return its frequencies and spectra."""
        self.session.command("destroy all")
        self.session.command(f"noise {output} {source} {NOISE_SWEEP}")
        self.session.command("setplot noise1")
        path = self.folder / "noise.txt"
        path.unlink(missing_ok=True)
        self.session.command(f"wrdata {path} {' '.join(names)}")
        data = read_columns(path, len(names) + 1)
        return data[:, 0], [data[:, index + 1] for index in range(len(names))]


def density_at(frequencies, spectrum, frequency_hz):
    """Return a noise density at one frequency, interpolated in log frequency."""
    if not frequencies[0] <= frequency_hz <= frequencies[-1]:
        raise BenchError(f"{frequency_hz:g} Hz lies outside the noise sweep")
    return float(np.interp(np.log(frequency_hz), np.log(frequencies), spectrum))


def follow_node(kind):
    """Return the core's cascode gate line, whose name follows the netlist's kind."""
    return {"extracted": "xcore.xmirror_follow", "schematic": "xcore.xmirror.follow"}[kind]


def core_figures(environment, folder, kind):
    """Run the core's operating points and noise, and return them."""
    write_core_deck(folder / "core.sp", environment)
    session = Session(folder / "core.sp", folder / "core.log", cwd=folder)
    figures = {"points": {}, "noise": {}}
    try:
        runs = CoreRuns(session, folder, follow_node(kind))
        check_threads(session)
        session.command("set wr_singlescale")

        # Leg current and ramp leakage against temperature
        for temperature in CURRENT_TEMPERATURES_C:
            values = runs.operating_point(temperature, NOMINAL_SUPPLY_V)
            figures["points"][(temperature, NOMINAL_SUPPLY_V)] = values
            progress(f"core at {temperature:g} C: oscillator leg {values['i(viosc)'] * 1e6:.5f} uA "
                     f"into a ramp at {environment['vref'] / 2:g} V, bias leg {values['i(vibias)'] * 1e6:.4f} uA, "
                     f"ramp leakage {values['i(vleak)'] * 1e9:.4f} nA, loop offset "
                     f"{1e3 * (values['v(xcore.a)'] - values['v(xcore.b)']):+.4f} mV, "
                     f"Q1 {values['v(xcore.a)']:.4f} V, iosc {values['v(iosc)']:.4f} V")
        for supply in SUPPLY_ENDS_V:
            values = runs.operating_point(ROOM_C, supply)
            figures["points"][(ROOM_C, supply)] = values
            progress(f"core at 27 C and {supply:g} V: oscillator leg {values['i(viosc)'] * 1e6:.5f} uA")

        # Saturation margins at the corner's own temperature and supply
        headroom_figures(session, environment,
                         headroom_paths(environment["SIGNOFF_NETLIST"], kind))

        # Noise at each block temperature
        for temperature in BLOCK_TEMPERATURES_C:
            values = runs.operating_point(temperature, NOMINAL_SUPPLY_V)
            frequencies, (leg,) = runs.spectrum("v(isense)", "vsup", ["onoise_spectrum"])
            # Refer the comparator's output noise to its input by the low-frequency gain, so that
            # the comparator's own bandwidth limits the noise that reaches a crossing
            comparator_frequencies, (output, referred) = runs.spectrum(
                "v(xcmp.first)", "vcmp", ["onoise_spectrum", "inoise_spectrum"])
            gain = output[0] / referred[0]
            figures["noise"][temperature] = {
                "frequencies": frequencies, "current_density": leg,
                "comparator_frequencies": comparator_frequencies,
                "comparator_density": output / gain}
            if temperature == ROOM_C:
                poly_resistance = values["v(poly)"] / POLY_TEST_CURRENT_A
                frequencies, (poly,) = runs.spectrum("v(poly)", "ipoly", ["onoise_spectrum"])
                poly_density = density_at(frequencies, poly, POLY_NOISE_HZ)
                thermal = math.sqrt(4.0 * model.BOLTZMANN * (ROOM_C + model.KELVIN) * poly_resistance)
                figures["poly_noise_ratio"] = poly_density / thermal
            progress(f"noise at {temperature:g} C: leg {density_at(frequencies, leg, CURRENT_NOISE_HZ) * 1e12:.4f} "
                     f"pA/rtHz at {CURRENT_NOISE_HZ / 1e6:g} MHz and "
                     f"{density_at(frequencies, leg, 1e4) * 1e12:.4f} pA/rtHz at 10 kHz")
    finally:
        figures["cpu_seconds"] = session.close()
    return figures


# Devices whose saturation margin the bench prints, by their drain, gate and source nets
HEADROOM_DEVICES = {
    "extracted": (("core pair, a side", ("a", "pgate", "vdd")),
                  ("core pair, b side", ("b", "pgate", "vdd")),
                  ("oscillator leg", ("xmirror_drain", "pgate", "vdd")),
                  ("oscillator-leg cascode", ("iosc", "xmirror_follow", "xmirror_drain"))),
    "schematic": (("core pair, a side", ("a", "pgate", "vdd")),
                  ("core pair, b side", ("b", "pgate", "vdd")),
                  ("oscillator leg", ("drain", "pgate", "vdd")),
                  ("oscillator-leg cascode", ("iosc", "follow", "drain"))),
}
STEERING_DEVICE = ("steering device of the charging ramp", "xramp.xs2")
CASCODE_LABEL = "oscillator-leg cascode"
HEADROOM_SPARE_V = 0.1
# The ramp's top, where the steering device has the least margin
RAMP_TOP_ABOVE_VREF_V = 0.05


def headroom_paths(netlist, kind):
    """Return the ngspice paths of the core's mirror devices, found by their nets."""
    lines = trim_bench.spice_lines(netlist)
    found = {}
    for name, ports, body in trim_bench.subcircuits(lines):
        if kind == "extracted" and name != trim_bench.CORE:
            continue
        if kind == "schematic" and name != "ptat_mirror":
            continue
        prefix = "xcore." if kind == "extracted" else "xcore.xmirror."
        for label, nets in HEADROOM_DEVICES[kind]:
            matches = [line.split()[0] for line in body
                       if line.startswith("x") and tuple(line.split()[1:4]) == nets]
            if len(matches) != 1:
                raise BenchError(f"found {len(matches)} devices with drain, gate and source "
                                 f"{nets} in {name}, not one")
            found[label] = prefix + matches[0]
    if len(found) != len(HEADROOM_DEVICES[kind]):
        raise BenchError(f"the netlist {netlist} holds no {kind} mirror to check")
    return found


def headroom_figures(session, environment, paths):
    """Print each device's drain-source voltage against its saturation voltage at the corner."""
    temperature, supply = environment["temp"], environment["vdd"]
    for name, value in (("celsius", temperature), ("vdd", supply),
                        ("ramp_hold", environment["vref"] + RAMP_TOP_ABOVE_VREF_V)):
        session.command(f"alterparam {name}={value}")
    session.command("reset")
    session.command(f"option temp={temperature}")
    session.command("destroy all")
    session.command("op")
    devices = dict(paths)
    devices[STEERING_DEVICE[0]] = STEERING_DEVICE[1]
    worst = math.inf
    for label, path in devices.items():
        names = [f"@n.{path}.nsg13_lv_pmos[vds]", f"@n.{path}.nsg13_lv_pmos[vdss]"]
        values = session.values(names)
        vds, vdss = abs(values[names[0]]), abs(values[names[1]])
        spare = vds - vdss
        note = ""
        if label == CASCODE_LABEL:
            # The steering pair holds iosc near 0.7 V, above node a at most corners, so the
            # cascode runs as a series switch in triode and the leg below it keeps its margin.
            note = ", a series device now, not judged"
        else:
            worst = min(worst, spare)
        progress(f"headroom at {temperature:g} C, {supply:g} V, ramp at "
                 f"{environment['vref'] + RAMP_TOP_ABOVE_VREF_V:g} V: {label} ({path}) VDS "
                 f"{vds:.4f} V against VDSsat {vdss:.4f} V, {spare:+.4f} V to spare{note}")
    figure("headroom_spare_v", f"{worst:.4f}")
    if not worst >= HEADROOM_SPARE_V:
        progress(f"a device keeps {worst:.4f} V beyond saturation, under the "
                 f"{HEADROOM_SPARE_V:g} V that the design holds")
    session.command(f"alterparam ramp_hold={environment['vref'] / 2}")


class BlockSession:
    """One block deck in one ngspice session, run at one condition at a time."""

    def __init__(self, session, folder, saved, name):
        self.session = session
        self.folder = Path(folder)
        self.saved = saved
        self.name = name
        check_threads(session)
        session.command("save " + " ".join(saved))
        session.command("set wr_singlescale")

    def run(self, settings, stop_s, label):
        for name, value in settings.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        self.session.command(f"option temp={settings['celsius']}")
        transient(self.session, stop_s, label)
        path = self.folder / f"{self.name}.txt"
        path.unlink(missing_ok=True)
        self.session.command(f"wrdata {path} {' '.join(self.saved)}")
        data = read_columns(path, len(self.saved) + 1)
        return data[:, 0], data[:, 1:].T


def bench_settings(point, temperature_c, supply_v, dith_level=0, dith_toggle=0):
    return {"celsius": temperature_c, "vdd": supply_v, "leg_current": point["i(viosc)"],
            "bias_current": point["i(vibias)"], "follow_v": point["follow"],
            "dith_level": dith_level, "dith_toggle": dith_toggle}


def oscillator_figures(time, waves, supply_v, periods, label):
    """Return the frequency and both ramps' mean charge figures of an oscillator run."""
    clock, ramp1, ramp2, steer1, steer2, vref, current = waves
    try:
        frequency = trim_bench.rise_frequency(time, clock, supply_v / 2.0, periods)
        first = crossing_times(time, clock, supply_v / 2.0, "rising")[trim_bench.FIRST_RISE - 1]
        charges = [blocks.measure_charge(time, ramp, steer, other, vref, current, supply_v, first)
                   for ramp, steer, other in ((ramp1, steer1, steer2), (ramp2, steer2, steer1))]
    except FrequencyError as error:
        raise BenchError(f"{label}: {error}") from None
    figures = {name: blocks.mean_of(charges, name)
               for name in ("delay", "start_v", "fire_v", "current", "slope")}
    figures["frequency"] = frequency
    figures["capacitance"] = float(model.ramp_capacitance(figures["current"], figures["slope"]))
    return figures


def delay_run(block, point, temperature_c, supply_v, estimate_hz, periods=MEASURED_PERIODS,
              dith_level=0, dith_toggle=0):
    """Run the oscillator on the bench current and return its frequency and delay."""
    label = f"delay run at {temperature_c:g} C, {supply_v:g} V"
    settings = bench_settings(point, temperature_c, supply_v, dith_level, dith_toggle)
    stop_s = trim_bench.run_length(estimate_hz, periods)
    for attempt in range(RUN_ATTEMPTS):
        time, waves = block.run(settings, stop_s, label)
        rises = crossing_times(time, waves[0], supply_v / 2.0, "rising")
        if rises.size >= trim_bench.FIRST_RISE + periods:
            break
        if attempt == RUN_ATTEMPTS - 1:
            raise BenchError(f"{label}: {rises.size} rises in {stop_s * 1e6:.3f} us after "
                             f"{RUN_ATTEMPTS} runs")

        # Size a longer run from the rises seen, or four times longer without two of them
        if rises.size >= 2:
            stop_s = trim_bench.run_length((rises.size - 1) / (rises[-1] - rises[0]), periods)
        else:
            stop_s *= 4.0
        progress(f"{label}: {rises.size} rises, running again for {stop_s * 1e6:.3f} us")
    return oscillator_figures(time, waves, supply_v, periods, label)


def ramp_run(block, point, temperature_c, supply_v, half_period_s, dith_level=0):
    """Run the ramps on a bench clock and return C, V_start, V_fire and the slope."""
    label = f"ramp run at {temperature_c:g} C, {supply_v:g} V"
    settings = bench_settings(point, temperature_c, supply_v, dith_level)
    settings["clock_half"] = f"{half_period_s:.5e}"
    stop_s = (2 * RAMP_PERIODS + 0.2) * half_period_s
    time, (ramp1, ramp2, steer1, steer2, vref, current) = block.run(settings, stop_s, label)
    start = (2 * RAMP_PERIODS - 2.5) * half_period_s
    try:
        charges = [blocks.measure_charge(time, ramp, steer, None, vref, current, supply_v, start)
                   for ramp, steer in ((ramp1, steer1), (ramp2, steer2))]
    except FrequencyError as error:
        raise BenchError(f"{label}: {error}") from None
    # Take C as the leg's mean current over a whole period over the slope
    # The steering pair's channel charge goes partly into the ramp that is released, so the
    # current on a ramp runs up to 2 % above the leg's mean. C then holds that share.
    slope = blocks.mean_of(charges, "slope")
    try:
        current = blocks.period_current(time, steer1, current, supply_v, start - 2.0 * half_period_s)
    except FrequencyError as error:
        raise BenchError(f"{label}: {error}") from None
    return {"slope": slope, "start_v": blocks.mean_of(charges, "start_v"),
            "fire_v": blocks.mean_of(charges, "fire_v"), "current": current,
            "ramp_current": blocks.mean_of(charges, "current"),
            "capacitance": float(model.ramp_capacitance(current, slope))}


def oscillator_block_figures(environment, folder, points):
    """Run the delay and ramp blocks at every block condition."""
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    blocks.write_delay_deck(folder / "delay.sp", header, netlist,
                            trim_bench.level_file("relax_osc"), standard_cells(environment))
    blocks.write_ramp_deck(folder / "ramp.sp", header, netlist, standard_cells(environment))
    delay_session = Session(folder / "delay.sp", folder / "delay.log", cwd=folder)
    ramp_session = None
    figures = {"delay": {}, "ramp": {}, "ramp_dither": {}, "dither": {}}
    try:
        ramp_session = Session(folder / "ramp.sp", folder / "ramp.log", cwd=folder)
        delay_block = BlockSession(delay_session, folder, blocks.DELAY_SAVED, "delay")
        ramp_block = BlockSession(ramp_session, folder, blocks.RAMP_SAVED, "ramp")
        conditions = [(temperature, NOMINAL_SUPPLY_V) for temperature in BLOCK_TEMPERATURES_C]
        conditions += [(ROOM_C, supply) for supply in SUPPLY_ENDS_V]
        for temperature, supply in conditions:
            point = points[(temperature, supply)]
            estimate = trim_bench.expected_frequency(trim_bench.FIRST_ESTIMATE_HZ * 1.15, temperature)
            cpu_before = delay_session.cpu_so_far() + ramp_session.cpu_so_far()

            # Time the comparator and latch on the real ramp
            delay = delay_run(delay_block, point, temperature, supply, estimate)
            figures["delay"][(temperature, supply)] = delay

            # Measure the ramp on a bench clock of the same half period
            half = 0.5 / delay["frequency"]
            ramp = ramp_run(ramp_block, point, temperature, supply, half)
            figures["ramp"][(temperature, supply)] = ramp
            text = (f"blocks at {temperature:g} C, {supply:g} V: oscillator on the bench leg "
                    f"{delay['frequency'] / 1e6:.6f} MHz, td {delay['delay'] * 1e9:.4f} ns; "
                    f"ramp C {ramp['capacitance'] * 1e15:.3f} fF (leg {ramp['current'] * 1e6:.4f} uA, "
                    f"{ramp['ramp_current'] * 1e6:.4f} uA on the ramp), V_start {ramp['start_v'] * 1e3:.3f} mV, "
                    f"V_fire {ramp['fire_v'] * 1e3:.3f} mV (delay run C "
                    f"{delay['capacitance'] * 1e15:.3f} fF, V_start {delay['start_v'] * 1e3:.3f} mV, "
                    f"V_fire {delay['fire_v'] * 1e3:.3f} mV)")

            # Measure the dither leg at the nominal supply
            if supply == NOMINAL_SUPPLY_V:
                raised = ramp_run(ramp_block, point, temperature, supply, half, dith_level=1)
                figures["ramp_dither"][temperature] = raised
                text += f"; dither leg {100 * (raised['slope'] / ramp['slope'] - 1):.4f} % of the slope"
            progress(text + f", {delay_session.cpu_so_far() + ramp_session.cpu_so_far() - cpu_before:.1f} CPU-s")

        # Compare the dither modes on the oscillator at 27 C
        point = points[(ROOM_C, NOMINAL_SUPPLY_V)]
        estimate = figures["delay"][(ROOM_C, NOMINAL_SUPPLY_V)]["frequency"]
        for name, level, toggle in (("low", 0, 0), ("high", 1, 0), ("toggled", 0, 1)):
            run = delay_run(delay_block, point, ROOM_C, NOMINAL_SUPPLY_V, estimate,
                            DITHER_PERIODS, level, toggle)
            figures["dither"][name] = run["frequency"]
            progress(f"oscillator at 27 C with the dither line {name}: {run['frequency'] / 1e6:.6f} MHz")
    finally:
        figures["cpu_seconds"] = delay_session.close() + (ramp_session.close() if ramp_session else 0.0)
    return figures


class OscillatorRuns:
    """The whole circuit on transistors, with its charging current probed."""

    def __init__(self, session, folder):
        self.sensor = trim_bench.Sensor(session, folder)
        self.session = session
        self.folder = Path(folder)

    def prepare(self):
        self.sensor.prepare()
        self.session.command("save " + " ".join(OSCILLATOR_SAVED))
        self.session.command("set wr_singlescale")

    def run(self, temperature_c, supply_v, estimate_hz):
        """Run the whole circuit and return its frequency and its ramp figures."""
        label = f"{temperature_c:g} C, {supply_v:g} V"
        condition = Condition(temperature_c, supply_v, CODE)
        self.sensor._apply(condition)
        stop_s = trim_bench.run_length(estimate_hz, MEASURED_PERIODS)
        cpu_before = self.session.cpu_so_far()
        for attempt in range(RUN_ATTEMPTS):
            self.sensor._run(stop_s)
            values = self.session.values([f"{name}[0]" for name in trim_bench.SAVED[1:]])
            trim_bench.check_core(values, temperature_c, supply_v, label)

            # Read the waveforms
            path = self.folder / WAVEFORM_FILE
            path.unlink(missing_ok=True)
            self.session.command(f"wrdata {path} {' '.join(OSCILLATOR_SAVED)}")
            data = read_columns(path, len(OSCILLATOR_SAVED) + 1)
            time = data[:, 0]
            clock, ramp1, ramp2, steer1, steer2, vref, current = data[:, 1:].T

            # Size a longer run from the rises seen, or four times longer without two of them
            rises = crossing_times(time, clock, supply_v / 2.0, "rising")
            if rises.size >= trim_bench.FIRST_RISE + MEASURED_PERIODS:
                break
            if attempt == RUN_ATTEMPTS - 1:
                raise BenchError(f"{label}: {rises.size} rises in {stop_s * 1e6:.3f} us after "
                                 f"{RUN_ATTEMPTS} runs")
            if rises.size >= 2:
                stop_s = trim_bench.run_length((rises.size - 1) / (rises[-1] - rises[0]),
                                               MEASURED_PERIODS)
            else:
                stop_s *= 4.0
            progress(f"{label}: {rises.size} rises, running again for {stop_s * 1e6:.3f} us")
        run = oscillator_figures(time, (clock, ramp1, ramp2, steer1, steer2, vref, current),
                                 supply_v, MEASURED_PERIODS, label)
        frequency = run["frequency"]
        progress(f"whole circuit at {label}: {frequency / 1e6:.6f} MHz, charging current "
                 f"{run['current'] * 1e6:.5f} uA, C {run['capacitance'] * 1e15:.3f} fF, V_start "
                 f"{run['start_v'] * 1e3:.3f} mV, V_fire {run['fire_v'] * 1e3:.3f} mV, td "
                 f"{run['delay'] * 1e9:.4f} ns, {self.session.cpu_so_far() - cpu_before:.1f} CPU-s")
        return run


def read_environment():
    environment = trim_bench.read_environment()
    for name, key in (("SIGNOFF_VDD", "vdd"), ("SIGNOFF_VREF", "vref"), ("SIGNOFF_TEMP", "temp")):
        try:
            environment[key] = float(os.environ[name])
        except (KeyError, ValueError):
            raise BenchError(f"the environment gives no number in {name}") from None
    return environment


def whole_circuit_figures(environment, folder):
    """Run the whole circuit at the comparison temperatures and 1.2 V."""
    write_oscillator_deck(folder / "oscillator.sp", environment)
    session = Session(folder / "oscillator.sp", folder / "oscillator.log", cwd=folder)
    runs = {}
    try:
        oscillator = OscillatorRuns(session, folder)
        oscillator.prepare()
        for temperature in sorted(COMPARE_TEMPERATURES_C, key=lambda value: abs(value - ROOM_C)):
            if runs:
                guess = trim_bench.expected_frequency(runs[ROOM_C]["frequency"], temperature)
            else:
                guess = trim_bench.FIRST_ESTIMATE_HZ
            runs[temperature] = oscillator.run(temperature, NOMINAL_SUPPLY_V, guess)
    finally:
        cpu_seconds = session.close()
    return runs, cpu_seconds


def build_nominal(core, oscillator):
    points = core["points"]
    currents = [points[(temperature, NOMINAL_SUPPLY_V)]["i(viosc)"]
                for temperature in CURRENT_TEMPERATURES_C]
    ramps = [oscillator["ramp"][(temperature, NOMINAL_SUPPLY_V)] for temperature in BLOCK_TEMPERATURES_C]
    delays = [oscillator["delay"][(temperature, NOMINAL_SUPPLY_V)] for temperature in BLOCK_TEMPERATURES_C]
    return model.Parameters(
        current_temperatures_c=CURRENT_TEMPERATURES_C, currents_a=currents,
        block_temperatures_c=BLOCK_TEMPERATURES_C,
        capacitances_f=[ramp["capacitance"] for ramp in ramps],
        start_v=[ramp["start_v"] for ramp in ramps],
        fire_v=[ramp["fire_v"] for ramp in ramps],
        delays_s=[delay["delay"] for delay in delays],
        leakages_a=[abs(points[(temperature, NOMINAL_SUPPLY_V)]["i(vleak)"])
                    for temperature in CURRENT_TEMPERATURES_C])


def block_terms(core, oscillator, temperature_c, supply_v):
    """Return the model's terms from the block runs of one condition."""
    ramp = oscillator["ramp"][(temperature_c, supply_v)]
    return {"current": core["points"][(temperature_c, supply_v)]["i(viosc)"],
            "capacitance": ramp["capacitance"], "start": ramp["start_v"],
            "fire": ramp["fire_v"], "delay": oscillator["delay"][(temperature_c, supply_v)]["delay"]}


def block_frequency(core, oscillator, temperature_c, supply_v, swap=None):
    """Return the model's frequency from the block figures of one condition.

    swap names one term that is taken at the nominal supply instead, to show how far
    that block moves the frequency between the supply ends.
    """
    terms = block_terms(core, oscillator, temperature_c, supply_v)
    if swap is not None:
        terms[swap] = block_terms(core, oscillator, temperature_c, NOMINAL_SUPPLY_V)[swap]
    return float(model.frequency(terms["capacitance"], terms["start"], terms["fire"],
                                 terms["current"], terms["delay"]))


def supply_line(parameters, core, oscillator):
    """Print the supply ends by block, and return the model's frequency at each end."""
    room = model.sensitivity(parameters, ROOM_C)
    nominal = block_frequency(core, oscillator, ROOM_C, NOMINAL_SUPPLY_V)
    frequencies = {"corner": nominal}
    for name, supply in (("low", SUPPLY_ENDS_V[0]), ("high", SUPPLY_ENDS_V[1])):
        frequencies[name] = block_frequency(core, oscillator, ROOM_C, supply)
        shift = float(model.as_temperature(frequencies[name], nominal, room))
        parts = []
        for term in ("current", "capacitance", "start", "fire", "delay"):
            without = block_frequency(core, oscillator, ROOM_C, supply, swap=term)
            parts.append(f"{term} {float(model.as_temperature(frequencies[name], without, room)):+.4f} C")
        progress(f"supply line at {supply:g} V against 1.2 V, 27 C: {shift:+.4f} C, by block: "
                 + ", ".join(parts))
        figure(f"supply_{name}_end_c", f"{shift:.4f}")
    return frequencies


def run_corner(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    kind, source = trim_bench.check_netlist(environment["SIGNOFF_NETLIST"],
                                            trim_bench.read_configuration())
    progress(f"corner {corner}, {trim_bench.CORE} {kind} ({source}), supply {NOMINAL_SUPPLY_V} V "
             "for the comparison and the supply ends at 27 C")
    figure("netlist_extracted", int(kind == "extracted"))

    # Simulate the blocks, then the whole circuit
    core = core_figures(environment, folder, kind)
    oscillator = oscillator_block_figures(environment, folder, core["points"])
    runs, whole_cpu = whole_circuit_figures(environment, folder)
    figure("ngspice_cpu_s", f"{core['cpu_seconds'] + oscillator['cpu_seconds'] + whole_cpu:.1f}")

    # Build the model from the block runs alone
    parameters = build_nominal(core, oscillator)
    for temperature in BLOCK_TEMPERATURES_C:
        progress(f"model terms at {temperature:g} C: I {parameters.current(temperature) * 1e6:.5f} uA, "
                 f"C {parameters.capacitance(temperature) * 1e15:.3f} fF, V_start "
                 f"{parameters.start(temperature) * 1e3:.3f} mV, V_fire "
                 f"{parameters.fire(temperature) * 1e3:.3f} mV, td {parameters.delay(temperature) * 1e9:.4f} ns")

    # Compare the model with the whole circuit
    agreement = {}
    for temperature in COMPARE_TEMPERATURES_C:
        run = runs[temperature]
        predicted = float(parameters.frequency(temperature))
        agreement[temperature] = float(model.as_temperature(
            predicted, run["frequency"], model.sensitivity(parameters, temperature)))
        progress(f"f({temperature:g} C): model {predicted / 1e6:.5f} MHz, transistors "
                 f"{run['frequency'] / 1e6:.5f} MHz, difference {agreement[temperature]:+.4f} C")
        tag = f"{temperature:g}c".replace("-", "minus")
        figure(f"f_model_{tag}_mhz", f"{predicted / 1e6:.6f}")
        figure(f"f_transistor_{tag}_mhz", f"{run['frequency'] / 1e6:.6f}")
    worst = max(agreement, key=lambda key: abs(agreement[key]))
    figure("agree_c", f"{abs(agreement[worst]):.4f}")
    for temperature in CURRENT_TEMPERATURES_C:
        figure(f"f_model_curve_{temperature:g}c_mhz".replace("-", "minus"),
               f"{float(parameters.frequency(temperature)) / 1e6:.6f}")

    # Read the supply ends by block
    supply = supply_line(parameters, core, oscillator)

    # Take the dither step from the ramp runs
    steps, shares, pulse_charge = dither_figures(parameters, oscillator)
    jitters = jitter_figures(parameters, core)
    budget_figures(parameters, supply, shares)
    map_figures(environment["temp"], core)
    tone_figures(parameters, steps, jitters, pulse_charge)
    return parameters, runs, core


def dither_figures(parameters, oscillator):
    """Print the dither leg's step and the mean frequency of each dither mode."""
    steps, shares = {}, {}
    for temperature in BLOCK_TEMPERATURES_C:
        share = (oscillator["ramp_dither"][temperature]["slope"] /
                 oscillator["ramp"][(temperature, NOMINAL_SUPPLY_V)]["slope"] - 1.0)
        shares[temperature] = share
        steps[temperature] = float(parameters.dither_step(temperature, share, blocks.SYSTEM_CYCLE_S))
        progress(f"dither at {temperature:g} C: leg {100 * share:.4f} % of the charging current, "
                 f"step {steps[temperature]:.6f} half-period a cycle (1/{1 / steps[temperature]:.1f})")
        figure(f"dither_step_{temperature:g}c".replace("-", "minus"), f"{steps[temperature]:.6f}")

    # Compare the modes' mean frequency from the oscillator runs with the line held and toggled
    low, high, toggled = (oscillator["dither"][name] for name in ("low", "high", "toggled"))
    measured_step = 2.0 * blocks.SYSTEM_CYCLE_S * (high - low)
    pulse_charge = 2.0 * (2.0 * blocks.SYSTEM_CYCLE_S) * (toggled - 0.5 * (high + low))
    numbers = tone.lfsr_dither(tone.LFSR_PERIOD_WINDOWS)
    random_phase = float(np.mean(numbers)) * measured_step + float(np.mean(numbers > 0)) * pulse_charge
    alternating_phase = 127.5 * measured_step + pulse_charge
    window = 256 * blocks.SYSTEM_CYCLE_S
    random_frequency = low + random_phase / (2.0 * window)
    alternating_frequency = low + alternating_phase / (2.0 * window)
    difference = 100.0 * abs(random_frequency / alternating_frequency - 1.0)
    progress(f"dither modes at 27 C: step on the oscillator {measured_step:.6f} half-period a "
             f"cycle against {steps[ROOM_C]:.6f} from the ramp run, {pulse_charge:+.6f} half-period "
             f"a pulse from switching; mean frequency with the random sequence "
             f"{random_frequency / 1e6:.6f} MHz, with the alternating mean (dither_en low or test "
             f"mode) {alternating_frequency / 1e6:.6f} MHz, difference {difference:.6f} %")
    figure("dither_step_oscillator", f"{measured_step:.6f}")
    figure("dither_pulse_charge", f"{pulse_charge:.6f}")
    figure("dither_mode_difference_pct", f"{difference:.6f}")
    return steps, shares, pulse_charge


def jitter_figures(parameters, core):
    """Estimate the jitter of a window at each block temperature from the noise runs."""
    if not 0.9 <= core["poly_noise_ratio"] <= 1.1:
        raise BenchError(f"the rppd segment makes {core['poly_noise_ratio']:.3f} of its thermal "
                         "noise, so the noise runs miss the resistors")
    progress(f"rppd segment noise {core['poly_noise_ratio']:.3f} of 4kTR")
    jitters = {}
    for temperature in BLOCK_TEMPERATURES_C:
        noise = core["noise"][temperature]
        half = float(parameters.half_period(temperature))
        current = float(parameters.current(temperature))
        ramp_time = half - float(parameters.delay(temperature))
        slope = current / float(parameters.capacitance(temperature))
        current_term = jitter.current_jitter(
            noise["frequencies"], noise["current_density"] ** 2, current, ramp_time, half,
            model.WINDOW_S, white_hz=CURRENT_NOISE_HZ)
        comparator_term = jitter.comparator_jitter(
            noise["comparator_frequencies"], noise["comparator_density"] ** 2, slope, half,
            model.WINDOW_S, white_hz=COMPARATOR_WHITE_HZ)
        window, per_half = jitter.total([current_term, comparator_term], half, model.WINDOW_S)
        white, _ = jitter.total([current_term, comparator_term], half, model.WINDOW_S, white=True)
        estimate = {"window": window, "white": white, "per_half_s": per_half}
        progress(f"jitter estimate at {temperature:g} C from .noise, thermal and flicker: "
                 f"charging current {current_term.window:.5f} ({current_term.white_window:.5f} "
                 f"white), comparators {comparator_term.window:.5f} ({comparator_term.white_window:.5f} "
                 f"white), together {window:.5f} half-periods rms a window ({white:.5f} white), "
                 f"{per_half * 1e12:.2f} ps a half-period")
        jitters[temperature] = estimate
        progress(f"jitter estimate at {temperature:g} C from .noise: {estimate}")
        tag = f"{temperature:g}c".replace("-", "minus")
        figure(f"jitter_window_{tag}_halfperiods", f"{window:.5f}")
        figure(f"jitter_window_white_{tag}_halfperiods", f"{white:.5f}")
    return jitters


def budget_figures(parameters, supply, shares):
    """Print the error budget by line at the cold and hot ends."""
    lines = model.error_budget(parameters, supply, [shares[temperature]
                                                    for temperature in BLOCK_TEMPERATURES_C])
    for line in lines:
        ends = ("1.08 V", "1.32 V") if line.name == "supply" else ("-20 C", "125 C")
        progress(f"budget {line.name} ({line.kind}, {line.source}): {line.cold_c:+.4f} C at "
                 f"{ends[0]}, {line.hot_c:+.4f} C at {ends[1]}")
        figure(f"budget_{line.name}_c", f"{line.worst_c:.4f}")
    figure("budget_total_c", f"{model.budget_total(lines):.4f}")


def vbe_table(core):
    """Return Q1's VBE from the core runs, moved to the branch current at 27 C."""
    points = [core["points"][(temperature, NOMINAL_SUPPLY_V)] for temperature in CURRENT_TEMPERATURES_C]
    # The core pair carries half the oscillator leg's current
    branch = [point["i(viosc)"] / 2.0 for point in points]
    reference = branch[CURRENT_TEMPERATURES_C.index(ROOM_C)]
    vbe = [point["v(xcore.a)"] - model.EMISSION * float(model.thermal_voltage(temperature + model.KELVIN))
           * math.log(current / reference)
           for point, current, temperature in zip(points, branch, CURRENT_TEMPERATURES_C)]
    return model.VbeTable(CURRENT_TEMPERATURES_C, tuple(vbe), reference)


def map_figures(corner_c, core):
    """Print the reading of the array under a gradient and a hot centre."""
    table = vbe_table(core)
    kelvin = corner_c + model.KELVIN
    current = table.current_a
    positions = model.array_positions()
    across = positions[:, 0].max() - positions[:, 0].min()
    gradient = kelvin + (positions[:, 0] / across)
    centre_hot = kelvin + np.exp(-np.sum(positions ** 2, axis=1) / (2 * 10.0 ** 2))
    gradient_error = model.map_error(kelvin, gradient, current, table)
    centre_error = model.map_error(kelvin + 1.0, centre_hot, current, table)
    sensitivity = model.q1_sensitivity(kelvin, vbe=table)
    progress(f"array map at {corner_c:g} C from this corner's Q1 VBE ({table.vbe_v[0]:.4f} V at "
             f"-20 C to {table.vbe_v[-1]:.4f} V at 125 C, at {current * 1e6:.3f} uA): 1 K gradient "
             f"across the units reads {gradient_error:+.5f} K against their mean, a 1 K hot spot on "
             f"Q1 (10 um wide) reads {centre_error:+.4f} K, Q1 alone moves the reading "
             f"{sensitivity:+.3f} K per K")
    figure("map_gradient_error_k", f"{gradient_error:.5f}")
    figure("map_hot_centre_error_k", f"{centre_error:.4f}")
    figure("q1_sensitivity", f"{sensitivity:.4f}")


def trimmed_counts(parameters, temperature_c):
    """Return the count and counts per kelvin of a part trimmed at 27 C to the target count."""
    middle = 2.0 * float(parameters.frequency(ROOM_C)) * model.WINDOW_S
    trimmed = min(max(model.TARGET_COUNT, trim.count_at_code(middle, trim.CODE_MIN)),
                  trim.count_at_code(middle, trim.CODE_MAX))
    count = trimmed * float(parameters.frequency(temperature_c) / parameters.frequency(ROOM_C))
    return count, count * model.sensitivity(parameters, temperature_c)


def tone_figures(parameters, steps, jitters, pulse_charge):
    """Recover the tones with the dither over the whole sweep at each block temperature."""
    inputs = {}
    worst_amplitude, worst_phase = 0.0, 0.0
    for temperature in BLOCK_TEMPERATURES_C:
        count, per_kelvin = trimmed_counts(parameters, temperature)
        inputs[f"{temperature:g}"] = {"count": count, "counts_per_kelvin": per_kelvin,
                                      "step_halfperiods": steps[temperature],
                                      "jitter_window_halfperiods": jitters[temperature]["window"]}
        for jitter_rms, name in ((0.0, "no jitter"), (jitters[temperature]["window"], "jitter estimate")):
            sweep = tone.dither_sweep(count, per_kelvin, steps[temperature], jitter_rms,
                                      dither=True, switching_charge=pulse_charge)
            for result in sweep.tones:
                progress(f"tone {result.tone_hz:g} Hz at {temperature:g} C, {name}, dither on, "
                         f"{per_kelvin:.3f} counts/K near {count:.1f} counts: worst "
                         f"{result.worst_amplitude_percent:.3f} % and {result.worst_phase_deg:.3f} deg, "
                         f"rms {result.rms_amplitude_percent:.3f} % and {result.rms_phase_deg:.3f} deg "
                         f"over {result.cases} cases")
                worst_amplitude = max(worst_amplitude, result.worst_amplitude_percent)
                worst_phase = max(worst_phase, result.worst_phase_deg)
                tag = f"{result.tone_hz / 1000:g}khz_{temperature:g}c".replace("-", "minus")
                if jitter_rms > 0.0:
                    figure(f"tone_rms_amp_{tag}_pct", f"{result.rms_amplitude_percent:.4f}")
                    figure(f"tone_rms_phase_{tag}_deg", f"{result.rms_phase_deg:.4f}")
    Path(os.environ["SIGNOFF_DIR"], "tone_inputs.json").write_text(json.dumps(inputs, indent=1) + "\n")
    count, per_kelvin = trimmed_counts(parameters, ROOM_C)
    write_tone_record(count, per_kelvin, steps[ROOM_C], jitters[ROOM_C]["window"], pulse_charge)
    hd3 = tone.hd3_db(tone.TONE_RMS_C)
    cancelled = tone.cancellation_db(worst_amplitude, worst_phase)
    progress(f"HD3 of the shunt at the tone {hd3:.2f} dB, lowered {cancelled:.1f} dB by the "
             "cancellation at the worst errors")
    figure("tone_amp_err_pct", f"{worst_amplitude:.4f}")
    figure("tone_phase_err_deg", f"{worst_phase:.4f}")
    figure("hd3_db", f"{hd3:.2f}")
    figure("hd3_cancellation_db", f"{cancelled:.2f}")


def write_tone_record(count, counts_per_kelvin, step, jitter_window, pulse_charge):
    """Write the start of both tone records at 27 C, injected and read, for the datasheet.

    The read record is the counts less the dither's known steps, d[n] s, with s as simulated.
    """
    numbers = tone.lfsr_dither(RECORD_WINDOWS)
    columns = [(np.arange(RECORD_WINDOWS) + 1) * model.WINDOW_S]
    for tone_hz in tone.TONES_HZ:
        injected = tone.window_mean_tone(np.sqrt(2.0) * tone.TONE_RMS_C, tone_hz, 0.0,
                                         RECORD_WINDOWS)
        counts = tone.window_counts(count, counts_per_kelvin * injected / count,
                                    tone.START_PHASES[0], jitter_window, TONE_SEED,
                                    dither=numbers, step=step, switching_charge=pulse_charge)
        steps = numbers * step + (numbers > 0) * pulse_charge
        columns += [injected, (counts - steps - count) / counts_per_kelvin]
    np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "tone_record.txt", np.column_stack(columns),
               header="time_s injected_400hz_k read_400hz_k injected_12khz_k read_12khz_k")


def main():
    try:
        environment = read_environment()
        run_corner(environment)
    except (BenchError, SpiceError, FrequencyError, model.ModelError, tone.ToneError,
            jitter.JitterError, OSError) as error:
        print(f"Error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
