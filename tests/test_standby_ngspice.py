"""Tests of the header swap of benches/standby_ngspice.py (the standby bench
on the kit's other model set, outside CI): signoff's model lines give way to
the other set's .lib call, everything else of run.sp stays, and a run.sp that
is not signoff's is refused. The input is tests/fixtures/standby_ngspice/run.sp;
PDK_ROOT points at a stand-in kit folder in tmp_path."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "fixtures" / "standby_ngspice" / "run.sp"
_spec = importlib.util.spec_from_file_location("standby_ngspice", ROOT / "benches" / "standby_ngspice.py")
standby_ngspice = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(standby_ngspice)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    lib = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    lib.parent.mkdir(parents=True)
    lib.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return lib


def test_the_models_are_the_other_sets_and_the_rest_stays(kit):
    text = standby_ngspice.deck(RUN, "ff")
    lines = text.splitlines()
    assert lines[0].startswith("* standby on ") and "from signoff's run at ff, 1.26 V, 70 C" in lines[0]
    assert lines[1] == f".lib {kit} ff"
    assert "libs.tech/combined" not in text and "MC_MM_SWITCH" not in text
    original = RUN.read_text().splitlines()
    assert ".temp 70" in lines and ".option seed=1 klu" in lines and ".param vdd=1.26" in lines
    # from the cells on, run.sp is kept line for line
    assert lines[lines.index(".include cells.spice"):] == original[original.index(".include cells.spice"):]


def test_a_run_sp_that_is_not_signoffs_fails(kit, tmp_path):
    other = tmp_path / "run.sp"
    other.write_text("* a deck\n" + RUN.read_text())
    with pytest.raises(standby_ngspice.RunError, match="signoff's header"):
        standby_ngspice.deck(other, "ff")


def test_a_model_line_left_after_the_header_fails(kit, tmp_path):
    other = tmp_path / "run.sp"
    other.write_text(RUN.read_text().replace(".include cells.spice\n",
                                             ".include cells.spice\n.include /x/libs.tech/combined/models_fet.spice\n"))
    with pytest.raises(standby_ngspice.RunError, match="left after the header"):
        standby_ngspice.deck(other, "ff")


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(standby_ngspice.RunError, match="set PDK_ROOT"):
        standby_ngspice.deck(RUN, "ff")
