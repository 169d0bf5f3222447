# Latch-up and wide-metal spacing rules

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import check_rules  # noqa: E402

ACTIV, CONT, PSD, NWELL, METAL1, METAL5 = (1, 0), (6, 0), (14, 0), (31, 0), (8, 0), (67, 0)


def write(path, shapes, skip=()):
    """A layout with the given boxes in um, plus one small shape on every required layer far away."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    background = {ACTIV: (500, 500, 501, 501), PSD: (499.9, 499.9, 501.1, 501.1), CONT: (500.4, 500.4, 500.56, 500.56),
                  NWELL: (600, 600, 602, 602)}
    for number in (8, 10, 30, 50, 67):
        background[(number, 0)] = (700, 700 + number, 700.2, 700.2 + number)
    for layer, box in [*background.items(), *shapes]:
        if layer not in skip:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.1, -0.1, x + 1.1, 1.1)), (CONT, (x + 0.42, 0.42, x + 0.58, 0.58))]


def nplus(x, y=0):
    return [(ACTIV, (x, y, x + 1, y + 1))]


def test_tie_distance_within_limit(tmp_path):
    shapes, dbu = check_rules.load(write(tmp_path / "near.gds", tie(0) + nplus(15)))
    count, ties, distance = check_rules.tie_distance(shapes, dbu)
    assert (count, ties) == (1, 2)
    assert distance == pytest.approx(15.0, abs=0.1)
    assert check_rules.check(tmp_path / "near.gds") == []


def test_tie_distance_beyond_limit(tmp_path):
    path = write(tmp_path / "far.gds", tie(0) + nplus(24))
    shapes, dbu = check_rules.load(path)
    assert check_rules.tie_distance(shapes, dbu)[2] == pytest.approx(24.0, abs=0.1)
    assert any(failure.startswith("LU.b") for failure in check_rules.check(path))


def test_tie_distance_takes_the_farthest_shape_in_either_order(tmp_path):
    for order, shapes in (("first", nplus(5) + nplus(12, 30)), ("second", nplus(12, 30) + nplus(5))):
        layout, dbu = check_rules.load(write(tmp_path / f"{order}.gds", tie(0) + shapes))
        # The far shape's corner at (13, 31) is about 33.7 um from the tie's corner at (1, 1)
        assert check_rules.tie_distance(layout, dbu)[2] == pytest.approx((12.0 ** 2 + 30.0 ** 2) ** 0.5, abs=0.1)


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    path = write(tmp_path / "well.gds", tie(0) + nplus(50) + [(NWELL, (49, -1, 52, 2))])
    shapes, dbu = check_rules.load(path)
    assert check_rules.tie_distance(shapes, dbu)[0] == 0


def test_wide_line_space(tmp_path):
    wide = (METAL1, (0, 0, 0.5, 5))
    cases = {"right_close": (0.7, 0.9, 0.2), "left_close": (-0.4, -0.2, 0.2), "right_legal": (0.75, 0.95, 0.25)}
    for name, (x1, x2, space) in cases.items():
        path = write(tmp_path / f"{name}.gds", tie(-30) + [wide, (METAL1, (x1, 0, x2, 5))])
        shapes, dbu = check_rules.load(path)
        count, closest = check_rules.wide_space(shapes, dbu, "Metal1", 0.3, 1.0, 0.22)
        assert count == 1
        assert closest == pytest.approx(space, abs=1e-6)
        failed = any(failure.startswith("Metal1") for failure in check_rules.check(path))
        assert failed == (space < 0.22)


def test_short_run_and_narrow_line_are_exempt(tmp_path):
    short = write(tmp_path / "short.gds", tie(-30) + [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 1, 0.9, 1.8))])
    assert not any(failure.startswith("Metal1") for failure in check_rules.check(short))
    narrow = write(tmp_path / "narrow.gds", tie(-30) + [(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.5, 0, 0.7, 5))])
    shapes, dbu = check_rules.load(narrow)
    assert check_rules.wide_space(shapes, dbu, "Metal1", 0.3, 1.0, 0.22)[0] == 0


def test_very_wide_line_needs_more_space(tmp_path):
    path = write(tmp_path / "plate.gds", tie(-30) + [(METAL5, (0, 0, 12, 12)), (METAL5, (12.4, 0, 12.8, 12))])
    failures = check_rules.check(path)
    assert any("0.400 um beside a line wider than 10" in failure for failure in failures)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(check_rules.RuleError):
        check_rules.load(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(check_rules.RuleError):
        check_rules.load(garbled)
    with pytest.raises(check_rules.RuleError, match="Metal5"):
        check_rules.load(write(tmp_path / "no_metal5.gds", tie(0), skip=[METAL5]))
    assert check_rules.main([str(tmp_path / "none.gds")]) == 1
