"""Trim bench helper tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from thermo.frequency import FrequencyError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)

VDD = 1.2


def square_wave(rises, duty=0.5, step=0.05e-9):
    """Return a sampled clock whose rising edges fall at the given times."""
    rises = np.asarray(rises)
    periods = np.diff(rises)
    time = np.arange(0.0, rises[-1] + periods[-1], step)
    voltage = np.zeros_like(time)
    for start, period in zip(rises, np.append(periods, periods[-1])):
        voltage[(time >= start) & (time < start + duty * period)] = VDD
    return time, voltage


def settling_rises(first, settled, count=16):
    """Return rises with a 70 ns first period, then two settled periods, the rest 100 ns."""
    rises = [first, first + 70e-9]
    while len(rises) < count:
        rises.append(rises[-1] + (settled if len(rises) < 4 else 100e-9))
    return np.array(rises)


def test_rise_frequency_takes_two_periods_from_the_second_rise():
    # Measure 80 ns periods, and leave out the first period and the slower ones
    time, voltage = square_wave(settling_rises(40e-9, 80e-9))
    frequency = trim_bench.rise_frequency(time, voltage, VDD / 2)
    print(f"frequency {frequency / 1e6:.6f} MHz")
    assert trim_bench.FIRST_RISE == 2 and trim_bench.MEASURED_PERIODS == 2
    assert frequency == pytest.approx(12.5e6, rel=1e-4)

    # Take more periods when asked
    longer = trim_bench.rise_frequency(time, voltage, VDD / 2, periods=12)
    assert longer == pytest.approx(12 / (2 * 80e-9 + 10 * 100e-9), rel=1e-4)


def test_rise_frequency_ignores_the_duty_cycle():
    for duty in (0.3, 0.7):
        time, voltage = square_wave(settling_rises(40e-9, 80e-9), duty=duty)
        assert trim_bench.rise_frequency(time, voltage, VDD / 2) == pytest.approx(
            12.5e6, rel=1e-4)


def test_rise_frequency_needs_its_rises():
    time, voltage = square_wave(settling_rises(40e-9, 80e-9, count=3))
    with pytest.raises(FrequencyError, match="4 are needed"):
        trim_bench.rise_frequency(time, voltage, VDD / 2)
    with pytest.raises(FrequencyError, match="14 are needed"):
        trim_bench.rise_frequency(*square_wave(settling_rises(40e-9, 80e-9, count=12)),
                                  VDD / 2, periods=12)

    # Count none on a flat line
    with pytest.raises(FrequencyError, match="found 0"):
        trim_bench.rise_frequency(np.linspace(0, 1e-6, 100), np.zeros(100), VDD / 2)


def test_window_frequency_reads_the_end():
    # Run at 10 MHz, then at 12.5 MHz after 2 us
    early = np.arange(50e-9, 2e-6, 100e-9)
    late = np.arange(early[-1] + 80e-9, 4e-6, 80e-9)
    time, voltage = square_wave(np.concatenate([early, late]))
    assert trim_bench.window_frequency(time, voltage, VDD / 2, 2.0e-6) == pytest.approx(
        12.5e6, rel=1e-4)
    assert trim_bench.window_frequency(time, voltage, VDD / 2, 0.0) < 12.0e6

    # Read a stopped clock as 0
    assert trim_bench.window_frequency(time, voltage, VDD / 2, 3.9e-6) == 0.0
    flat = np.linspace(0, 4e-6, 100)
    assert trim_bench.window_frequency(flat, np.full(100, VDD), VDD / 2, 2e-6) == 0.0


@pytest.mark.parametrize("ramp, expected", [
    (10.0e6, True), (10.099e6, True), (9.901e6, True),
    (10.11e6, False), (9.89e6, False), (0.0, False), (5.0e6, False), (20.0e6, False),
])
def test_started_within_one_percent(ramp, expected):
    assert trim_bench.started(ramp, 10.0e6) is expected


def test_started_needs_a_reference():
    with pytest.raises(trim_bench.BenchError, match="reference"):
        trim_bench.started(10.0e6, 0.0)
    with pytest.raises(trim_bench.BenchError, match="reference"):
        trim_bench.started(10.0e6, float("nan"))


def test_run_length():
    # Reach 4.4 periods of a 4 % slower clock, or 12.4 for ten measured periods
    assert trim_bench.run_length(12.5e6) == pytest.approx(4.4 / (12.5e6 * 0.96))
    assert trim_bench.run_length(12.5e6, periods=10) == pytest.approx(12.4 / (12.5e6 * 0.96))
    assert trim_bench.run_length(25e6) == pytest.approx(trim_bench.run_length(12.5e6) / 2)
    for estimate in (0.0, -1e6, float("nan"), float("inf")):
        with pytest.raises(trim_bench.BenchError, match="estimate"):
            trim_bench.run_length(estimate)


def test_largest_error_in_both_orders():
    assert trim_bench.largest_error({"cold": 1.0, "hot": -2.0}) == ("hot", -2.0)
    assert trim_bench.largest_error({"hot": -2.0, "cold": 1.0}) == ("hot", -2.0)
    assert trim_bench.largest_error({"cold": -0.5, "hot": 0.7}) == ("hot", 0.7)
    assert trim_bench.largest_error({"hot": 0.7, "cold": -0.5}) == ("hot", 0.7)
    with pytest.raises(trim_bench.BenchError, match="no error"):
        trim_bench.largest_error({})
    with pytest.raises(trim_bench.BenchError, match="nan"):
        trim_bench.largest_error({"cold": float("nan")})


def core_values(kelvin=300.15, vdd=1.2, e24=0.0837, a=0.680, b=0.6802, pgate=0.55):
    return {"v(kelvin)[0]": kelvin, "v(vdd)[0]": vdd, "v(xtop.xcore.e24)[0]": e24,
            "v(xtop.xcore.a)[0]": a, "v(xtop.xcore.b)[0]": b,
            "v(xtop.pgate)[0]": pgate}


def test_core_check_passes_the_design_point():
    ratio, offset, headroom = trim_bench.check_core(core_values(), 27.0, 1.2, "room")
    print(f"ratio {ratio:.4f}, offset {offset:.3f} mV, headroom {headroom:.3f} V")
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert offset == pytest.approx(-0.2)
    assert headroom == pytest.approx(0.55)


@pytest.mark.parametrize("changes, message", [
    ({"kelvin": 310.15}, "runs at 37"),
    ({"vdd": 1.08}, "vdd is 1.0800"),
    ({"e24": 0.04}, "core_ratio 0.47"),
    ({"e24": 0.12}, "core_ratio 1.43"),
    ({"a": 0.6825}, "loop_offset_mv 2.3"),
    ({"b": 0.6825}, "loop_offset_mv -2.5"),
    ({"pgate": 0.1}, "gate_headroom 0.1000"),
    ({"pgate": 1.1}, "gate_headroom 0.1000"),
])
def test_core_check_prints_the_failing_value(changes, message):
    with pytest.raises(trim_bench.BenchError, match=message):
        trim_bench.check_core(core_values(**changes), 27.0, 1.2, "room")


def test_deck_includes_the_standard_cells_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")

    # Add the library where the header lacks it
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    deck = tmp_path / "trim.sp"
    trim_bench.write_deck(deck, header, netlist, "/pdk")
    text = deck.read_text()
    print(text)
    assert text.count("sg13g2_stdcell.spice") == 1
    assert f'.include "{header}"' in text and f'.include "{netlist}"' in text
    assert text.count("PWL(0") == 9
    assert text.rstrip().endswith(".end")

    # Include the levels above the listed cells, and no listed cell's schematic
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes[-2:] == [f'.include "{ROOT / "cells" / "relax_osc.sp"}"',
                             f'.include "{ROOT / "cells" / "thermo_top.sp"}"']
    assert "ptat_core.sp" not in text

    # Leave it to a header that has it
    header.write_text('* tt\n.include "/pdk/sg13g2_stdcell.spice"\n')
    trim_bench.write_deck(deck, header, netlist, "/pdk")
    assert "sg13g2_stdcell.spice" not in deck.read_text()


def test_environment_must_be_complete(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_SEED", "SPICE_USERINIT_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(trim_bench.BenchError, match="SIGNOFF_NETLIST"):
        trim_bench.read_environment()

    # Refuse a start-up file without the osdi models
    (tmp_path / "header.spice").write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "header.spice"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(trim_bench.BenchError, match="osdi"):
        trim_bench.read_environment()

    # Take an empty seed as 0 and refuse a garbled one
    (tmp_path / ".spiceinit").write_text("osdi /pdk/psp103.osdi\n")
    assert trim_bench.read_environment()["seed"] == 0
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert trim_bench.read_environment()["seed"] == 7
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(trim_bench.BenchError, match="seven"):
        trim_bench.read_environment()


def test_expected_frequency_is_ptat():
    assert trim_bench.expected_frequency(12.0e6, 27.0) == pytest.approx(12.0e6)
    assert trim_bench.expected_frequency(12.0e6, 125.0) == pytest.approx(12.0e6 * 398.15 / 300.15)
    assert trim_bench.expected_frequency(12.0e6, -20.0) < 12.0e6


class RecordingSensor:
    """Stand in for the ngspice session with a part whose f goes as 1/R."""

    def __init__(self, frequency_middle):
        self.frequency_middle = frequency_middle
        self.calls = []

    def frequency(self, label, condition, estimate_hz):
        self.calls.append((label, condition, estimate_hz))
        return self.frequency_middle / trim_bench.trim.resistance_ratio(condition.code)


def test_trim_part_reads_middle_then_verify():
    sensor = RecordingSensor(12.5e6)
    result, middle, verify = trim_bench.trim_part(sensor, 4)
    print(result)
    assert [call[0] for call in sensor.calls] == ["middle", "verify"]
    assert [call[1].code for call in sensor.calls] == [128, result.code]
    assert all(call[1].temperature_c == 27.0 and call[1].supply_v == 1.2
               for call in sensor.calls)

    # Size the verify run from the middle read
    assert sensor.calls[0][2] == trim_bench.FIRST_ESTIMATE_HZ
    assert sensor.calls[1][2] == pytest.approx(verify, rel=1e-12)
    assert middle == 12.5e6 and result.n_mid in (16666, 16667)
    assert result.code == trim_bench.trim.trim_code(result.n_mid).code
    assert abs(result.n_verify - 16000) <= 16000 / 663 + 1


class FailingSession:
    """Stand in for a session whose transient fails with a given message."""

    def __init__(self, message):
        self.message = message

    def command(self, text, check=True):
        if text.startswith("tran"):
            raise trim_bench.SpiceError(self.message)
        return []

    def cpu_so_far(self):
        return 0.0


def test_ramp_start_that_does_not_converge_did_not_start(tmp_path):
    for message in ("ngspice reported 'doAnalyses: TRAN:  Timestep too small'",
                    "ngspice stopped with exit code -11 before 'end_of_command_9'"):
        sensor = trim_bench.Sensor(FailingSession(message), tmp_path)
        assert sensor.ramp_start() == 0.0


def test_ramp_start_with_another_error_fails(tmp_path):
    sensor = trim_bench.Sensor(FailingSession("ngspice reported 'no such command'"), tmp_path)
    with pytest.raises(trim_bench.SpiceError, match="no such command"):
        sensor.ramp_start()


CORE_SCHEMATIC = """* core
.include ptat_child.sp

* the core's own devices
.subckt ptat_core vdd vss a
XCHILD a vss ptat_child
CWA a vss
+ 10f
.ends ptat_core
"""

LEVELS = {
    "ptat_child": ".subckt ptat_child a vss\nR1 a vss 1k\n.ends ptat_child\n",
    "relax_osc": "* oscillator\n.subckt relax_osc a b\nR1 a b 1k\n.ends relax_osc\n",
    "thermo_top": ".subckt thermo_top vdd vss\nXCORE vdd vss a ptat_core\n.ends thermo_top\n",
}

# The core as signoff writes its schematic, with comments left out
SCHEMATIC_NETLIST = """* The cells of bench trim
.subckt ptat_child a vss
R1 a vss 1k
.ends ptat_child
.subckt ptat_core vdd vss a
XCHILD a vss ptat_child
CWA a vss 10f
.ends ptat_core
.subckt osc_latch s r q qb vdd vss
R1 s r 1k
.ends osc_latch
"""

# A flat core as an extraction gives it
EXTRACTED_NETLIST = """* The cells of bench trim
.subckt ptat_core vdd vss a
XR1 a vss vss rppd w=2e-6 l=7.8e-6
C0 a vss 12.3f
.ends
"""


def project(tmp_path, **cell):
    """Write a small project tree and return its configuration."""
    (tmp_path / "cells").mkdir(parents=True)
    (tmp_path / "cells" / "ptat_core.sp").write_text(CORE_SCHEMATIC)
    for name, text in LEVELS.items():
        (tmp_path / "cells" / f"{name}.sp").write_text(text)
    configuration = {"library": {"cells": ["ptat_core", "osc_latch"],
                                 "schematic": "cells/{cell}.sp"}}
    if cell:
        configuration["cell"] = [{"name": "ptat_core", **cell}]
    return configuration


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_schematic_netlist_passes(tmp_path, capsys):
    configuration = project(tmp_path)
    kind = trim_bench.check_netlist(netlist(tmp_path, SCHEMATIC_NETLIST), configuration, tmp_path)
    print(kind)
    assert kind == ("schematic", "cells/ptat_core.sp")


def test_extracted_netlist_passes_with_a_layout_key(tmp_path):
    configuration = project(tmp_path, layout="layout/ptat_core.gds")
    kind = trim_bench.check_netlist(netlist(tmp_path, EXTRACTED_NETLIST), configuration, tmp_path)
    assert kind == ("extracted", "layout/ptat_core.gds")

    # Take the library's layout, unless the cell takes it away
    configuration = project(tmp_path / "library")
    configuration["library"]["layout"] = "build/gds/{cell}.gds"
    assert trim_bench.netlist_kind(configuration) == ("extracted", "build/gds/ptat_core.gds")
    configuration["cell"] = [{"name": "ptat_core", "layout": ""}]
    assert trim_bench.netlist_kind(configuration) == ("schematic", "cells/ptat_core.sp")


@pytest.mark.parametrize("text, layout, message", [
    (SCHEMATIC_NETLIST + EXTRACTED_NETLIST, "", "2 times"),
    (EXTRACTED_NETLIST + SCHEMATIC_NETLIST, "layout/ptat_core.gds", "2 times"),
    (SCHEMATIC_NETLIST.replace("ptat_core", "ptat_kern"), "", "0 times"),
    (SCHEMATIC_NETLIST, "layout/ptat_core.gds", "holds its schematic"),
    (EXTRACTED_NETLIST, "", "differs from its schematic"),
    (SCHEMATIC_NETLIST.replace("10f", "20f"), "", "differs from its schematic"),
    (SCHEMATIC_NETLIST.replace("ptat_core vdd vss a", "ptat_core vss vdd a"), "", "ports"),
    (SCHEMATIC_NETLIST + LEVELS["thermo_top"], "", "thermo_top"),
    (SCHEMATIC_NETLIST.replace(".ends ptat_core", ""), "", "holds .subckt"),
    (SCHEMATIC_NETLIST.replace(".ends osc_latch", ""), "", "has no .ends"),
    ("", "", "0 times"),
])
def test_wrong_core_fails(tmp_path, text, layout, message):
    configuration = project(tmp_path, **({"layout": layout} if layout else {}))
    with pytest.raises(trim_bench.BenchError, match=message):
        trim_bench.check_netlist(netlist(tmp_path, text), configuration, tmp_path)


def test_missing_netlist_fails(tmp_path):
    configuration = project(tmp_path)
    with pytest.raises(trim_bench.BenchError, match="can't read"):
        trim_bench.check_netlist(tmp_path / "absent.spice", configuration, tmp_path)


def test_listed_level_above_fails(tmp_path):
    configuration = project(tmp_path)
    configuration["library"]["cells"].append("relax_osc")
    with pytest.raises(trim_bench.BenchError, match="relax_osc is a listed cell"):
        trim_bench.check_netlist(netlist(tmp_path, SCHEMATIC_NETLIST), configuration, tmp_path)


def test_level_above_that_defines_the_core_fails(tmp_path):
    configuration = project(tmp_path)
    (tmp_path / "cells" / "thermo_top.sp").write_text(
        '.include "ptat_core.sp"\n' + LEVELS["thermo_top"])
    with pytest.raises(trim_bench.BenchError, match="thermo_top.sp defines"):
        trim_bench.check_netlist(netlist(tmp_path, SCHEMATIC_NETLIST), configuration, tmp_path)


def test_unlisted_core_fails(tmp_path):
    configuration = project(tmp_path)
    configuration["library"]["cells"] = ["osc_latch"]
    with pytest.raises(trim_bench.BenchError, match="does not list ptat_core"):
        trim_bench.check_netlist(netlist(tmp_path, SCHEMATIC_NETLIST), configuration, tmp_path)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "thermo.toml"
    path.write_text("[library\ncells = [")
    with pytest.raises(trim_bench.BenchError, match="can't read"):
        trim_bench.read_configuration(path)
    with pytest.raises(trim_bench.BenchError, match="can't read"):
        trim_bench.read_configuration(tmp_path / "absent.toml")


def test_project_levels_above_define_only_themselves():
    for level in trim_bench.LEVELS_ABOVE:
        defined = trim_bench.subcircuits(trim_bench.spice_lines(trim_bench.level_file(level)))
        assert [name for name, _, _ in defined] == [level]
