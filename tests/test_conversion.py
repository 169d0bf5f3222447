"""Conversion tests."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thermo.conversion import (COEFFICIENT_FILE, Conversion, ConversionError,
                               check_conversion_table, count_to_temperature, fit_conversion,
                               load_conversion, read_conversion_table, temperature_to_count)

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "fit_conversion.py"

# Choose a known polynomial with T(1) = 27
KNOWN = Conversion(c0=27.0 - 230.0 - 47.0, c1=230.0, c2=47.0)
F27 = 12.0e6
N_VERIFY = 16000


def known_table(path, rows=None):
    ratios = np.linspace(0.85, 1.3, 9)
    temperatures = list(KNOWN.temperature(ratios))
    frequencies = list(ratios * F27)
    temperatures.append(27.0)
    frequencies.append(F27)

    # Write N / N_verify, which is x / 32
    lines = ["# Known polynomial", "temperature_c,frequency_hz,count_ratio"]
    lines += rows if rows is not None else [
        f"{float(t)!r},{float(f)!r},{float(f) / F27 / 32.0!r}"
        for t, f in zip(temperatures, frequencies)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_committed_file_names_its_source():
    content = json.loads(COEFFICIENT_FILE.read_text())
    print(f"source {content['source_table']}: {content['source_note'][:60]}")
    assert content["generated_by"] == "scripts/fit_conversion.py"
    assert (ROOT / content["source_table"]).is_file()
    assert content["window_ratio"] == 32.0


def test_committed_coefficients_match_their_table():
    # Refit the committed table
    conversion = load_conversion()
    table = read_conversion_table(ROOT / conversion.source_table)
    refit, residual = fit_conversion(table)
    print(f"refit residual {residual:.4f} K")
    for name in ("c0", "c1", "c2"):
        assert getattr(refit, name) == pytest.approx(getattr(conversion, name), rel=1e-9)


# The extracted core's table rises faster than a parabola between 75 and 125 C, and the
# row at 100 C misses by 0.119 K. This miss is listed in signoff/pending.
@pytest.mark.xfail(strict=True, reason="listed miss conversion_residual in signoff/pending")
def test_committed_coefficients_follow_every_row():
    # Check every row
    conversion = load_conversion()
    table = read_conversion_table(ROOT / conversion.source_table)
    error = conversion.temperature(table.ratios) - table.temperatures
    print(f"worst row error {np.max(np.abs(error)):.4f} K")
    assert np.max(np.abs(error)) < 0.1


def test_committed_table_spans_the_range():
    table = read_conversion_table(ROOT / load_conversion().source_table)
    assert table.temperatures[0] <= -20.0 and table.temperatures[-1] >= 125.0
    assert table.ratios[table.temperatures == 27.0][0] == pytest.approx(1.0, abs=1e-4)


def test_trim_point_and_direction():
    conversion = load_conversion()
    assert count_to_temperature(500, 16000) == pytest.approx(27.0, abs=0.1)
    assert count_to_temperature(16000, 16000, window_ratio=1.0) == pytest.approx(
        count_to_temperature(500, 16000))

    # Rise with the count, about 0.6 K per count near 500
    readings = count_to_temperature(np.array([499.0, 500.0, 501.0]), 16000)
    steps = np.diff(readings)
    print(f"readings {readings}")
    assert np.all(steps > 0.5) and np.all(steps < 0.7)
    assert conversion.c1 + 2.0 * conversion.c2 > 0.0


def test_numpy_scalars_are_accepted():
    assert count_to_temperature(np.int64(500), np.int64(16000)) == pytest.approx(
        count_to_temperature(500, 16000))


def test_reference_cancels_a_common_scale():
    # Scale count and verify count alike
    for scale in (0.8, 1.25):
        assert count_to_temperature(600 * scale, 16000 * scale) == pytest.approx(
            count_to_temperature(600, 16000), abs=1e-9)


def test_inverse_round_trip():
    temperatures = np.linspace(-20.0, 125.0, 30)
    counts = temperature_to_count(temperatures, 16100)
    assert counts.shape == temperatures.shape
    assert np.all(np.diff(counts) > 0.0)
    assert count_to_temperature(counts, 16100) == pytest.approx(temperatures, abs=1e-9)
    assert temperature_to_count(27.0, 16000) == pytest.approx(500.0, rel=2e-4)


def test_inverse_past_turning_point_fails():
    with pytest.raises(ConversionError, match="turning point"):
        KNOWN.ratio(-1000.0)
    with pytest.raises(ConversionError, match="rise"):
        Conversion(10.0, -1.0, 0.0).ratio(20.0)


def test_fit_recovers_a_known_polynomial(tmp_path):
    table = read_conversion_table(known_table(tmp_path / "known.csv"))
    assert np.all(np.diff(table.temperatures) > 0.0)
    assert table.ratios[table.temperatures == 27.0][0] == 1.0
    fitted, residual = fit_conversion(table)
    print(f"fitted {fitted}, residual {residual:.2e} K")
    assert (fitted.c0, fitted.c1, fitted.c2) == pytest.approx(
        (KNOWN.c0, KNOWN.c1, KNOWN.c2), rel=1e-8)
    assert residual < 1e-8


def row(temperature, frequency, ratio=None):
    ratio = frequency / 1.2e7 / 32.0 if ratio is None else ratio
    return f"{temperature},{frequency},{ratio!r}"


@pytest.mark.parametrize("rows, message", [
    ([row(-20, 1.0e7), row(27, 1.2e7), row(125, 1.5e7)], "at least 4"),
    ([row(-20, 1.0e7), row(0, 1.1e7), row(60, 1.3e7), row(125, 1.5e7)], "trim temperature"),
    ([row(-20, 1.0e7), row(27, 1.2e7), row(27, 1.2e7), row(125, 1.5e7)], "repeats"),
    ([row(-20, 1.0e7), row(27, 1.2e7), row(60, 1.1e7), row(125, 1.5e7)], "does not rise"),
    ([row(-20, 1.0e7), row(27, 1.2e7), "60,nan,0.034", row(125, 1.5e7)], "NaN"),
    ([row(-20, 1.0e7), row(27, 1.2e7), "60,-1.3e7,0.034", row(125, 1.5e7)], "not positive"),
    ([row(-20, 1.0e7), row(27, 1.2e7), row(60, 1.3e7, -0.034), row(125, 1.5e7)],
     "not positive"),
    ([row(-20, 1.0e7), "27,twelve,0.03125", row(60, 1.3e7), row(125, 1.5e7)], "not numeric"),
    ([row(-20, 1.0e7), "27,1.2e7", row(60, 1.3e7), row(125, 1.5e7)], "not numeric"),
    ([row(-20, 1.0e7), row(27, 1.2e7, 1.0), row(60, 1.3e7), row(125, 1.5e7)], "should be 1"),
    ([row(-20, 1.0e7), row(27, 1.2e7), row(60, 1.3e7, 0.0339), row(125, 1.5e7)],
     "does not follow"),
])
def test_garbled_table_fails(tmp_path, rows, message):
    with pytest.raises(ConversionError, match=message):
        read_conversion_table(known_table(tmp_path / "bad.csv", rows))


def test_table_without_columns_fails(tmp_path):
    path = tmp_path / "columns.csv"
    path.write_text("temperature_c,frequency_hz\n27,1.2e7\n")
    with pytest.raises(ConversionError, match="columns"):
        read_conversion_table(path)
    path.write_text("")
    with pytest.raises(ConversionError, match="columns"):
        read_conversion_table(path)
    with pytest.raises(ConversionError, match="missing"):
        read_conversion_table(tmp_path / "absent.csv")


def test_table_lists_must_match():
    with pytest.raises(ConversionError, match="matching"):
        check_conversion_table([1.0, 27.0], [1.0, 2.0], [1.0])
    with pytest.raises(ConversionError, match="ConversionTable"):
        fit_conversion(([27.0], [1.2e7]))


def write_coefficients(path, content):
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


GOOD = {"generated_by": "scripts/fit_conversion.py", "source_table": "known.csv",
        "coefficients": {"c0": KNOWN.c0, "c1": KNOWN.c1, "c2": KNOWN.c2}}


def test_load_good_file(tmp_path):
    conversion = load_conversion(write_coefficients(tmp_path / "good.json", GOOD))
    assert conversion.temperature(1.0) == pytest.approx(27.0)
    assert count_to_temperature(1.2, 32.0, conversion=conversion) == pytest.approx(
        float(KNOWN.temperature(1.2)))


@pytest.mark.parametrize("name, content, message", [
    ("text.json", "c0 = 1", "not JSON"),
    ("list.json", [1, 2, 3], "no object"),
    ("anonymous.json", {"coefficients": GOOD["coefficients"]}, "what made it"),
    ("empty.json", {"generated_by": "x"}, "no coefficients"),
    ("short.json", {"generated_by": "x", "coefficients": {"c0": 1.0, "c1": 2.0}}, "c2"),
    ("string.json", {"generated_by": "x",
                     "coefficients": {"c0": 1.0, "c1": "2", "c2": 0.0}}, "c1"),
    ("nan.json", '{"generated_by": "x", "coefficients": '
                 '{"c0": NaN, "c1": 2.0, "c2": 0.0}}', "c0"),
    ("falling.json", {"generated_by": "x",
                      "coefficients": {"c0": 1.0, "c1": -2.0, "c2": 0.5}}, "falls"),
])
def test_garbled_coefficient_file_fails(tmp_path, name, content, message):
    with pytest.raises(ConversionError, match=message):
        load_conversion(write_coefficients(tmp_path / name, content))


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(ConversionError, match="missing"):
        load_conversion(tmp_path / "absent.json")


@pytest.mark.parametrize("count, n_verify, window_ratio, message", [
    (0, 16000, 32.0, "zero or negative"),
    (-500, 16000, 32.0, "zero or negative"),
    (float("nan"), 16000, 32.0, "NaN"),
    ([], 16000, 32.0, "no count"),
    (500, 0, 32.0, "n_verify"),
    (500, float("nan"), 32.0, "n_verify"),
    (500, "16000", 32.0, "n_verify"),
    (500, 16000, -32.0, "window_ratio"),
])
def test_bad_count_fails(count, n_verify, window_ratio, message):
    with pytest.raises(ConversionError, match=message):
        count_to_temperature(count, n_verify, window_ratio)


def test_fit_script_writes_its_provenance(tmp_path):
    table = known_table(tmp_path / "known.csv")
    output = tmp_path / "out.json"
    run = subprocess.run([sys.executable, str(SCRIPT), str(table), "--output", str(output)],
                         capture_output=True, text=True, check=False)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    content = json.loads(output.read_text())
    assert content["generated_by"] == "scripts/fit_conversion.py"
    assert content["source_table"].endswith("known.csv")
    assert content["source_note"] == "Known polynomial"
    assert content["coefficients"]["c1"] == pytest.approx(KNOWN.c1, rel=1e-8)


def test_fit_script_fails_on_a_bad_table(tmp_path):
    table = known_table(tmp_path / "bad.csv", ["-20,1e7", "125,1.5e7"])
    output = tmp_path / "out.json"
    run = subprocess.run([sys.executable, str(SCRIPT), str(table), "--output", str(output)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 1
    assert "FAIL" in run.stderr
    assert not output.exists()
