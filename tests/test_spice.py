"""ngspice session tests."""

import math
import shutil

import pytest

from thermo.spice import Session, SpiceError

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None,
                                reason="ngspice is not installed")

DIVIDER = """Divider
V1 top 0 1
R1 top middle 1k
R2 middle 0 3k
.end
"""


@pytest.fixture
def divider(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with Session(deck, tmp_path / "divider.log", cwd=tmp_path) as session:
        yield session


def test_operating_point_of_a_divider(divider):
    divider.command("op")
    values = divider.values(["v(middle)", "v(top)"])
    print(values)
    assert values["v(middle)"] == pytest.approx(0.75, rel=1e-9)
    assert values["v(top)"] == pytest.approx(1.0, rel=1e-9)


def test_commands_keep_their_own_output(divider):
    assert divider.command("echo first") == ["first"]
    assert divider.command("echo second") == ["second"]

    # Change a source and solve again
    divider.command("alter v1 dc=2")
    divider.command("op")
    assert divider.values(["v(middle)"])["v(middle)"] == pytest.approx(1.5, rel=1e-9)


def test_unknown_command_fails(divider):
    with pytest.raises(SpiceError, match="no such command"):
        divider.command("frobnicate")

    # Go on after a reported error
    assert divider.command("echo still here") == ["still here"]


def test_unchecked_command_returns_the_error(divider):
    lines = divider.command("frobnicate", check=False)
    assert any("no such command" in line for line in lines)


def test_missing_vector_fails(divider):
    divider.command("op")
    with pytest.raises(SpiceError):
        divider.values(["v(nowhere)"])


def test_log_and_cpu_time(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    session = Session(deck, tmp_path / "divider.log", cwd=tmp_path)
    session.command("op")
    assert session.cpu_so_far() >= 0.0
    cpu = session.close()
    print(f"cpu {cpu} s")
    assert math.isfinite(cpu) and cpu >= 0.0
    assert session.process.returncode == 0
    assert "end_of_command_2" in (tmp_path / "divider.log").read_text()


def test_stopped_process_fails(divider):
    divider.process.stdin.write("quit\n")
    divider.process.stdin.flush()
    divider.process.stdout.read()
    with pytest.raises(SpiceError, match="stopped"):
        divider.command("op")

    # Still report the CPU time of a process that stopped by itself
    assert math.isfinite(divider.close())
    assert divider.close() == divider.cpu_seconds


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        Session(tmp_path / "absent.sp", tmp_path / "absent.log", cwd=tmp_path)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "include.sp"
    deck.write_text("Include\n.include absent.inc\nR1 a 0 1k\n.end\n")
    with pytest.raises(SpiceError):
        Session(deck, tmp_path / "include.log", cwd=tmp_path)


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("Garbled\nR1 a 0 1k\nX1 a nosuch\n.end\n")
    with pytest.raises(SpiceError):
        Session(deck, tmp_path / "garbled.log", cwd=tmp_path)


def test_missing_program_fails(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with pytest.raises(SpiceError, match="stopped|can't start"):
        Session(deck, tmp_path / "divider.log", cwd=tmp_path, program="no-such-ngspice")
