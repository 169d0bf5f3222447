#!/usr/bin/env python3
"""Model bench."""

import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from thermo import model, tone, trim  # noqa: E402
from thermo.frequency import FrequencyError, crossing_times  # noqa: E402
from thermo.spice import Session, SpiceError  # noqa: E402

# Share the trim bench's deck, netlist checks and operating-point retries
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)
BenchError = trim_bench.BenchError
Condition = trim_bench.Condition

CODE = 128
CURRENT_TEMPERATURES_C = (-20.0, 5.0, 27.0, 50.0, 75.0, 100.0, 125.0)
RUN_TEMPERATURES_C = (-20.0, 27.0, 125.0)
ROOM_C = 27.0
SUPPLY_ENDS_V = (1.08, 1.32)

# Slope fit over the middle half of the ramp, clear of the switch steps at both ends
RAMP_FIT = (0.25, 0.75)

# Oscillator runs measure four periods from the second rise
MEASURED_PERIODS = 4
RUN_ATTEMPTS = 3

# Noise analyses
NOISE_SWEEP = "dec 10 1k 1g"
CURRENT_NOISE_HZ = 10e6
POLY_NOISE_HZ = 1e6
POLY_TEST_CURRENT_A = 1e-6

OSCILLATOR_SAVED = ("v(clk_out)", "v(xtop.xosc.ramp1)", "v(xtop.xosc.ramp2)",
                    "v(xtop.xosc.steer1)", "v(xtop.xosc.steer2)", "v(vref)", "i(v.xtop.viosc)")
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
.param gateshift=0 coreshift=0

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

* core with its oscillator leg held at the ramp's mean voltage
XCORE vdd 0 iosc ibias rdy pgate pgate trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_core
VIOSC iosc 0 {{vref/2}}
HSENSE isense 0 VIOSC 1
CRDY rdy 0 5f

* comparator bias diode as in relax_osc, and one comparator balanced at the threshold
XMB0 ibias ibias 0 0 sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
VCMP cin 0 {{vref}} AC 1
VCMN cref 0 {{vref}}
XCMP cin cref cout ibias vdd 0 osc_comparator
CCOUT cout 0 2f

* off switches of the charging ramp, at the ramp's mean voltage
* The discharge switch of the charging ramp and the steering switch of the held ramp
* take charge from the ramp, so their sum is the leakage line of the budget.
VLEAK ramp 0 {{vref/2}}
XDOFF ramp 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSOFF ramp 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* one rppd segment for the noise check
IPOLY 0 poly DC {poly_current} AC 1
XPOLY poly 0 0 rppd w=2e-6 l=16.26e-6

* absolute temperature as a node voltage
BKELVIN kelvin 0 V=temper+273.15

.nodeset v(pgate)={{vdd-0.52+gateshift}} v(xcore.a)={{core_guess+coreshift}}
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


def write_core_deck(path, environment):
    header = Path(environment["SIGNOFF_HEADER"])
    standard_cells = ""
    if "sg13g2_stdcell" not in header.read_text(errors="replace"):
        standard_cells = f'.include "{Path(environment["PDK_ROOT"]) / trim_bench.STANDARD_CELLS}"\n'
    Path(path).write_text(CORE_DECK.format(
        header=header, netlist=environment["SIGNOFF_NETLIST"], standard_cells=standard_cells,
        start_values=ROOT / "bench" / "start_values.inc", poly_current=POLY_TEST_CURRENT_A))


def crossings_after(time, voltage, threshold, edge, start):
    found = crossing_times(time, voltage, threshold, edge)
    return found[found > start]


class CoreRuns:
    """Operating points and noise of the core at the ramp's mean voltage."""

    def __init__(self, session, folder):
        self.session = session
        self.folder = Path(folder)

    def operating_point(self, temperature_c, supply_v):
        """Return the oscillator leg's current and the printed node values."""
        for name, value in (("celsius", temperature_c), ("vdd", supply_v)):
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        self.session.command(f"option temp={temperature_c}")
        self.session.command("destroy all")
        self.session.command("op")
        names = ["i(viosc)", "v(kelvin)", "v(vdd)", "v(xcore.a)", "v(xcore.b)", "v(xcore.e24)",
                 "v(pgate)", "i(vleak)", "v(poly)"]
        values = self.session.values(names)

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
        if not values["i(viosc)"] > 0.0:
            raise BenchError(f"oscillator leg current {values['i(viosc)']!r} A at {temperature_c} C")
        return values["i(viosc)"], values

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


def read_columns(path, columns):
    """Read a wrdata file written with one scale column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape} values, not {columns} finite columns")
    return data


def density_at(frequencies, spectrum, frequency_hz):
    """Return a noise density at one frequency, interpolated in log frequency."""
    if not frequencies[0] <= frequency_hz <= frequencies[-1]:
        raise BenchError(f"{frequency_hz:g} Hz lies outside the noise sweep")
    return float(np.interp(np.log(frequency_hz), np.log(frequencies), spectrum))


class OscillatorRuns:
    """The whole oscillator on transistors, with its charging current probed."""

    def __init__(self, session, folder):
        self.sensor = trim_bench.Sensor(session, folder)
        self.session = session
        self.folder = Path(folder)

    def prepare(self):
        self.sensor.prepare()
        self.session.command("save " + " ".join(OSCILLATOR_SAVED))
        self.session.command("set wr_singlescale")

    def run(self, temperature_c, supply_v, estimate_hz):
        """Run the oscillator and return its frequency, ramp slope, current and delay."""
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
        try:
            frequency = trim_bench.rise_frequency(time, clock, supply_v / 2.0, MEASURED_PERIODS)
            first = crossing_times(time, clock, supply_v / 2.0, "rising")[trim_bench.FIRST_RISE - 1]
            ramps = [measure_ramp(time, ramp, steer, other, vref, current, supply_v, first)
                     for ramp, steer, other in ((ramp1, steer1, steer2), (ramp2, steer2, steer1))]
            leg = leg_current(time, clock, current, supply_v, first)
        except FrequencyError as error:
            raise BenchError(f"{label}: {error}") from None
        delay_slope = np.mean([ramp["delay_slope"] for ramp in ramps])
        slope = np.mean([ramp["slope"] for ramp in ramps])
        current_a = np.mean([ramp["current"] for ramp in ramps])
        capacitance = float(model.ramp_capacitance(current_a, slope))
        delay = np.mean([ramp["delay"] for ramp in ramps])
        threshold = np.mean([ramp["threshold"] for ramp in ramps])
        progress(f"oscillator at {label}: {frequency / 1e6:.6f} MHz, slope "
                 f"{slope * 1e-6:.4f} mV/ns, charging current {current_a * 1e6:.4f} uA, delay "
                 f"{delay * 1e9:.4f} ns, slope in the delay {delay_slope * 1e-6:.4f} mV/ns, "
                 f"threshold {threshold:.5f} V, leg {leg * 1e6:.4f} uA, "
                 f"{self.session.cpu_so_far() - cpu_before:.1f} CPU-s")
        return {"frequency": frequency, "slope": slope, "current": current_a,
                "delay": delay, "threshold": threshold, "leg": leg, "delay_slope": delay_slope,
                "capacitance": capacitance, "delay_share": capacitance * delay_slope / leg}


def measure_ramp(time, ramp, steer, other, vref, current, supply_v, start):
    """Measure the last complete charge of one ramp after start.

    The ramp charges while its steering line is high. Its slope is fitted over the
    middle half of the threshold, the current is the mean over the same span, and the
    delay runs from the ramp's crossing of vref to the rise of the other steering line.
    """
    half = supply_v / 2.0
    ons = crossings_after(time, steer, half, "rising", start)
    offs = crossings_after(time, steer, half, "falling", start)
    charges = [(on, off) for on in ons for off in offs[offs > on][:1]]
    if not charges:
        raise FrequencyError("no complete ramp charge after the start")
    on, off = charges[-1]
    inside = (time > on) & (time < off)
    threshold = float(np.interp(off, time, vref))
    low, high = RAMP_FIT[0] * threshold, RAMP_FIT[1] * threshold
    fit = inside & (ramp > low) & (ramp < high)
    if np.count_nonzero(fit) < 5:
        raise FrequencyError(f"only {np.count_nonzero(fit)} samples on the ramp's middle half")
    slope = np.polyfit(time[fit], ramp[fit], 1)[0]
    span = time[fit]
    mean_current = np.trapezoid(current[fit], span) / (span[-1] - span[0])

    # Time the threshold crossing against the other ramp's start
    crossed = crossing_times(time[inside], ramp[inside] - vref[inside], 0.0, "rising")
    if crossed.size != 1:
        raise FrequencyError(f"the ramp crosses vref {crossed.size} times in one charge")
    next_on = crossings_after(time, other, half, "rising", crossed[0])
    if next_on.size == 0:
        raise FrequencyError("the other ramp does not start after the crossing")
    delay = next_on[0] - crossed[0]

    # Take the charge that the ramp gathers in the delay, up to its own steering's opening
    # The ramp slows as the latch switches, so the slope before the crossing overstates it.
    crossing_v = float(np.interp(crossed[0], time, vref))
    gathered = float(np.interp(off, time, ramp)) - crossing_v
    return {"slope": slope, "current": mean_current, "delay": delay,
            "delay_slope": gathered / delay, "threshold": threshold}


def leg_current(time, clock, current, supply_v, start):
    """Return the mean leg current over the whole periods after start."""
    rises = crossings_after(time, clock, supply_v / 2.0, "rising", start)
    if rises.size < 2:
        raise FrequencyError(f"{rises.size} clock rises after the start, and 2 are needed")
    span = (time >= rises[0]) & (time <= rises[-1])
    return np.trapezoid(current[span], time[span]) / (rises[-1] - rises[0])


def read_environment():
    environment = trim_bench.read_environment()
    for name, key in (("SIGNOFF_VDD", "vdd"), ("SIGNOFF_VREF", "vref"), ("SIGNOFF_TEMP", "temp")):
        try:
            environment[key] = float(os.environ[name])
        except (KeyError, ValueError):
            raise BenchError(f"the environment gives no number in {name}") from None
    return environment


def core_figures(environment, folder):
    """Run the core's operating points and noise, and return them."""
    write_core_deck(folder / "core.sp", environment)
    session = Session(folder / "core.sp", folder / "core.log", cwd=folder)
    try:
        runs = CoreRuns(session, folder)
        threads = session.command("echo $num_threads")
        if [line.strip() for line in threads if line.strip()] != ["1"]:
            raise BenchError(f"ngspice runs with num_threads {threads}, not 1")
        session.command("set wr_singlescale")

        # Leg current and ramp leakage against temperature
        currents, leakages = [], []
        for temperature in CURRENT_TEMPERATURES_C:
            current, values = runs.operating_point(temperature, environment["vdd"])
            currents.append(current)
            leakages.append(abs(values["i(vleak)"]))
            progress(f"core at {temperature:g} C: oscillator leg {current * 1e6:.5f} uA at "
                     f"{environment['vref'] / 2:g} V, ramp leakage {values['i(vleak)'] * 1e9:.4f} nA, "
                     f"loop offset {1e3 * (values['v(xcore.a)'] - values['v(xcore.b)']):+.4f} mV")
            if temperature == ROOM_C:
                poly_resistance = values["v(poly)"] / POLY_TEST_CURRENT_A

        # Noise at 27 C and the corner's supply
        runs.operating_point(ROOM_C, environment["vdd"])
        frequencies, (leg,) = runs.spectrum("v(isense)", "vsup", ["onoise_spectrum"])
        current_noise = density_at(frequencies, leg, CURRENT_NOISE_HZ) ** 2
        frequencies, (output, referred) = runs.spectrum(
            "v(xcmp.first)", "vcmp", ["onoise_spectrum", "inoise_spectrum"])
        gain = output[0] / referred[0]
        comparator_noise = math.sqrt(np.trapezoid(output ** 2, frequencies)) / gain
        frequencies, (poly,) = runs.spectrum("v(poly)", "ipoly", ["onoise_spectrum"])
        poly_density = density_at(frequencies, poly, POLY_NOISE_HZ)
        thermal = math.sqrt(4.0 * model.BOLTZMANN * (ROOM_C + model.KELVIN) * poly_resistance)
        progress(f"noise at 27 C: leg {math.sqrt(current_noise) * 1e12:.4f} pA/rtHz at "
                 f"{CURRENT_NOISE_HZ / 1e6:g} MHz, comparator {comparator_noise * 1e6:.2f} uV rms "
                 f"at its input (gain {gain:.1f}), rppd segment {poly_density * 1e9:.3f} "
                 f"nV/rtHz against 4kTR {thermal * 1e9:.3f} nV/rtHz")
    finally:
        cpu_seconds = session.close()
    return {"currents": currents, "leakages": leakages,
            "current_noise": current_noise, "comparator_noise": comparator_noise,
            "poly_noise_ratio": poly_density / thermal, "cpu_seconds": cpu_seconds}


def oscillator_figures(environment, folder):
    """Run the whole oscillator at the three temperatures and both supply ends."""
    write_oscillator_deck(folder / "oscillator.sp", environment)
    session = Session(folder / "oscillator.sp", folder / "oscillator.log", cwd=folder)
    runs = {}
    try:
        oscillator = OscillatorRuns(session, folder)
        oscillator.prepare()
        # Start at 27 C, whose lowest plausible frequency is known, and scale the rest as PTAT
        conditions = [(ROOM_C, environment["vdd"])]
        conditions += [(temperature, environment["vdd"]) for temperature in RUN_TEMPERATURES_C
                       if temperature != ROOM_C]
        conditions += [(ROOM_C, supply) for supply in SUPPLY_ENDS_V
                       if abs(supply - environment["vdd"]) > 1e-6]
        for temperature, supply in conditions:
            if runs:
                guess = trim_bench.expected_frequency(
                    runs[(ROOM_C, environment["vdd"])]["frequency"], temperature)
            else:
                guess = trim_bench.FIRST_ESTIMATE_HZ
            runs[(temperature, supply)] = oscillator.run(temperature, supply, guess)
    finally:
        cpu_seconds = session.close()
    return runs, cpu_seconds


def run_corner(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    kind, source = trim_bench.check_netlist(environment["SIGNOFF_NETLIST"],
                                            trim_bench.read_configuration())
    progress(f"corner {corner}, {trim_bench.CORE} {kind} ({source}), supply {environment['vdd']} V")
    figure("netlist_extracted", int(kind == "extracted"))

    # Simulate the blocks
    core = core_figures(environment, folder)
    runs, oscillator_cpu = oscillator_figures(environment, folder)
    figure("ngspice_cpu_s", f"{core['cpu_seconds'] + oscillator_cpu:.1f}")

    # Build the model from the runs at the corner's supply
    at_supply = [runs[(temperature, environment["vdd"])] for temperature in RUN_TEMPERATURES_C]
    parameters = model.Parameters(
        threshold_v=environment["vref"],
        current_temperatures_c=CURRENT_TEMPERATURES_C, currents_a=core["currents"],
        run_temperatures_c=RUN_TEMPERATURES_C,
        capacitances_f=[run["capacitance"] for run in at_supply],
        delays_s=[run["delay"] * run["delay_share"] for run in at_supply],
        leakages_a=core["leakages"],
        leg_ratios=[run["leg"] / core["currents"][CURRENT_TEMPERATURES_C.index(temperature)]
                    for temperature, run in zip(RUN_TEMPERATURES_C, at_supply)])
    for index, temperature in enumerate(RUN_TEMPERATURES_C):
        progress(f"block figures at {temperature:g} C: C {parameters.capacitances_f[index] * 1e15:.2f} fF, "
                 f"td {at_supply[index]['delay'] * 1e9:.4f} ns, weighted "
                 f"{parameters.delays_s[index] * 1e9:.4f} ns, "
                 f"I {parameters.current(temperature) * 1e6:.5f} uA, leg ratio "
                 f"{parameters.leg_ratios[index]:.5f}")

    # Compare the model with the transistors
    agreement = {}
    for temperature, run in zip(RUN_TEMPERATURES_C, at_supply):
        predicted = float(parameters.frequency(temperature))
        agreement[temperature] = float(model.as_temperature(
            predicted, run["frequency"], model.sensitivity(parameters, temperature)))
        progress(f"f({temperature:g} C): model {predicted / 1e6:.5f} MHz, transistors "
                 f"{run['frequency'] / 1e6:.5f} MHz, difference {agreement[temperature]:+.4f} C")
        figure(f"f_model_{temperature:g}c_mhz".replace("-", "minus"), f"{predicted / 1e6:.6f}")
        figure(f"f_transistor_{temperature:g}c_mhz".replace("-", "minus"),
               f"{run['frequency'] / 1e6:.6f}")
    worst = max(agreement, key=lambda key: abs(agreement[key]))
    figure("agree_c", f"{abs(agreement[worst]):.4f}")
    for temperature in CURRENT_TEMPERATURES_C:
        figure(f"f_model_curve_{temperature:g}c_mhz".replace("-", "minus"),
               f"{float(parameters.frequency(temperature)) / 1e6:.6f}")

    corner_c = environment["temp"]
    jitter_window = jitter_figures(environment, parameters, runs, core, corner_c)
    budget_figures(environment, parameters, runs)
    map_figures(corner_c)
    tone_figures(parameters, corner_c, jitter_window)
    return parameters, runs, core


def jitter_figures(environment, parameters, runs, core, corner_c):
    """Estimate the jitter from the noise runs, and return it per window in half-periods."""
    run = runs[(ROOM_C, environment["vdd"])]
    ramp_time = run["capacitance"] * parameters.threshold_v / run["leg"]
    half = 0.5 / run["frequency"]
    count = 2.0 * run["frequency"] * model.WINDOW_S
    comparator_s, current_s, per_half_s, per_window = model.jitter(
        core["comparator_noise"], run["slope"], core["current_noise"], ramp_time, run["leg"],
        half, count)
    progress(f"jitter estimate at 27 C from .noise: comparator {comparator_s * 1e12:.2f} ps, "
             f"charging current {current_s * 1e12:.2f} ps, {per_half_s * 1e12:.2f} ps rms a "
             f"half-period, {per_window:.4f} half-periods rms a window of {count:.1f}; "
             f"rppd noise {core['poly_noise_ratio']:.3f} of 4kTR")
    if not 0.9 <= core["poly_noise_ratio"] <= 1.1:
        raise BenchError(f"the rppd segment makes {core['poly_noise_ratio']:.3f} of its thermal "
                         "noise, so the noise runs miss the resistors")
    figure("jitter_estimate_ps", f"{per_half_s * 1e12:.3f}")
    figure("jitter_estimate_window_halfperiods", f"{per_window:.5f}")
    return per_window


def budget_figures(environment, parameters, runs):
    """Print the error budget by line at the cold and hot ends."""
    supply = {}
    for name, volts in (("low", SUPPLY_ENDS_V[0]), ("high", SUPPLY_ENDS_V[1]),
                        ("corner", environment["vdd"])):
        # Take the run's figures at this supply, whose leg current is I times the leg ratio
        run = runs[(ROOM_C, volts)]
        supply[name] = float(model.frequency(run["capacitance"], parameters.threshold_v,
                                             run["leg"], run["delay"] * run["delay_share"]))
    lines = model.error_budget(parameters, supply)
    for line in lines:
        ends = ("1.08 V", "1.32 V") if line.name == "supply" else ("-20 C", "125 C")
        progress(f"budget {line.name} ({line.kind}, {line.source}): {line.cold_c:+.4f} C at "
                 f"{ends[0]}, {line.hot_c:+.4f} C at {ends[1]}")
        figure(f"budget_{line.name}_c", f"{line.worst_c:.4f}")
    figure("budget_total_c", f"{model.budget_total(lines):.4f}")


def map_figures(corner_c):
    """Print the reading of the array under a gradient and a hot centre."""
    kelvin = corner_c + model.KELVIN
    positions = model.array_positions()
    across = positions[:, 0].max() - positions[:, 0].min()
    gradient = kelvin + (positions[:, 0] / across)
    centre_hot = kelvin + np.exp(-np.sum(positions ** 2, axis=1) / (2 * 10.0 ** 2))
    gradient_error = model.map_error(kelvin, gradient)
    centre_error = model.map_error(kelvin + 1.0, centre_hot)
    sensitivity = model.q1_sensitivity(kelvin)
    progress(f"array map at {corner_c:g} C: 1 K gradient across the units reads "
             f"{gradient_error:+.5f} K against their mean, a 1 K hot spot on Q1 "
             f"(10 um wide) reads {centre_error:+.4f} K, Q1 alone moves the reading "
             f"{sensitivity:+.3f} K per K")
    figure("map_gradient_error_k", f"{gradient_error:.5f}")
    figure("map_hot_centre_error_k", f"{centre_error:.4f}")
    figure("q1_sensitivity", f"{sensitivity:.4f}")


def tone_figures(parameters, corner_c, jitter_window):
    """Recover the tones at the corner's temperature over the sweep of count offsets."""
    # Trim the part at 27 C to the target count, within the codes' reach
    middle = 2.0 * float(parameters.frequency(ROOM_C)) * model.WINDOW_S
    trimmed = min(max(model.TARGET_COUNT, trim.count_at_code(middle, trim.CODE_MIN)),
                  trim.count_at_code(middle, trim.CODE_MAX))
    count = trimmed * float(parameters.frequency(corner_c) / parameters.frequency(ROOM_C))
    counts_per_kelvin = count * model.sensitivity(parameters, corner_c)
    sweep = tone.tone_sweep(counts_per_kelvin, whole_count=int(round(count)),
                            jitter_rms=jitter_window, seed=TONE_SEED)
    amplitude = max(abs(case.amplitude_error_percent) for case in sweep.cases)
    phase = max(abs(case.phase_error_deg) for case in sweep.cases)
    for tone_hz in tone.TONES_HZ:
        cases = [case for case in sweep.cases if case.tone_hz == tone_hz]
        progress(f"tone {tone_hz:g} Hz at {corner_c:g} C, {counts_per_kelvin:.3f} counts/K "
                 f"near {count:.1f} counts: worst {max(abs(c.amplitude_error_percent) for c in cases):.3f} % "
                 f"and {max(abs(c.phase_error_deg) for c in cases):.3f} deg over {len(cases)} cases")
    progress(f"exact-integer counts: worst {sweep.exact_integer_worst_amplitude_percent:.3f} % and "
             f"{sweep.exact_integer_worst_phase_deg:.3f} deg, {len(sweep.misses)} cases outside "
             "the limits")
    write_tone_record(count, counts_per_kelvin, jitter_window)
    hd3 = tone.hd3_db(tone.TONE_RMS_C)
    cancelled = tone.cancellation_db(amplitude, phase)
    progress(f"HD3 of the shunt at the tone {hd3:.2f} dB, lowered {cancelled:.1f} dB by the "
             "cancellation at the worst errors")
    figure("tone_amp_err_pct", f"{amplitude:.4f}")
    figure("tone_phase_err_deg", f"{phase:.4f}")
    figure("hd3_db", f"{hd3:.2f}")
    figure("hd3_cancellation_db", f"{cancelled:.2f}")


def write_tone_record(count, counts_per_kelvin, jitter_window):
    """Write the start of both tone records, injected and read, for the datasheet's plot."""
    columns = [(np.arange(RECORD_WINDOWS) + 1) * model.WINDOW_S]
    for tone_hz in tone.TONES_HZ:
        injected = tone.window_mean_tone(np.sqrt(2.0) * tone.TONE_RMS_C, tone_hz, 0.0,
                                         RECORD_WINDOWS)
        counts = tone.window_counts(count, counts_per_kelvin * injected / count,
                                    tone.START_PHASES[0], jitter_window, TONE_SEED)
        columns += [injected, (counts - count) / counts_per_kelvin]
    np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "tone_record.txt", np.column_stack(columns),
               header="time_s injected_400hz_k read_400hz_k injected_12khz_k read_12khz_k")


def main():
    try:
        environment = read_environment()
        parameters, runs, core = run_corner(environment)
    except (BenchError, SpiceError, FrequencyError, model.ModelError, tone.ToneError,
            OSError) as error:
        print(f"Error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

