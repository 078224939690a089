"""Tests of the grouping of the mode-change bench's reads (scripts/mode_change.py)
and of the stimulus it reads (benches/stimulus.py, bench mode_change)."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

_spec = importlib.util.spec_from_file_location("mode_change", ROOT / "scripts" / "mode_change.py")
mode_change = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mode_change)


def test_the_stimulus_writes_two_pairs_alike_and_two_unlike():
    rows = mode_change.written_rows(stimulus.mode_change())
    assert rows == {0: 0b0101, 1: 0b0101, 2: 0b1010, 3: 0b1010, 4: 0b0101, 5: 0b1010, 6: 0b1010, 7: 0b0101}


def test_the_committed_stimulus_is_current():
    spice, expect, cycles, _ = stimulus.build("mode_change", stimulus.mode_change())
    assert (ROOT / "benches" / "stim" / "mode_change.spice").read_text() == spice
    assert (ROOT / "benches" / "stim" / "mode_change.expect").read_text() == expect
    assert (ROOT / "benches" / "stim" / "mode_change.access").read_text() == cycles


def test_only_a_mixed_segment_lets_a_pair_enter_holding_two_values():
    segments = stimulus.mode_change()
    segments[1].mixed = False
    with pytest.raises(stimulus.StimulusError, match="holding two values"):
        stimulus.follow(segments)


def test_groups_of_the_bench():
    split = mode_change.groups(mode_change.read_expect(ROOT / "benches" / "stim" / "mode_change.expect"),
                               mode_change.written_rows(stimulus.mode_change()))
    assert len(split["before"]) == 8
    # pairs 0 and 1: one coupling-mode read each, then both rows
    assert [line.split()[3] for line in split["kept"]] == ["0", "8", "0", "8", "4", "12"]
    # pairs 2 and 3 (rows 4 and 5 written 0101 and 1010, rows 6 and 7 1010 and 0101)
    assert [line.split()[2:] for line in split["unlike_coupled_even"]] == [["0101", "16"], ["1010", "24"]]
    assert [line.split()[2:] for line in split["unlike_coupled_odd"]] == [["1010", "16"], ["0101", "24"]]
    assert [line.split()[2] for line in split["unlike_after_even"]] == ["0101", "1010", "0101", "1010"]
    assert [line.split()[2] for line in split["unlike_after_odd"]] == ["1010", "0101", "1010", "0101"]


def test_a_pair_written_alike_in_the_other_order_is_kept_too():
    reads = [("1 vddn 0101 0", "vddn", 0), ("2 vdd 1010 16", "vdd", 16), ("3 vdd 0101 0", "vdd", 0),
             ("4 vddn 0101 20", "vddn", 20)]
    rows = {0: 5, 1: 5, 4: 10, 5: 5}
    split = mode_change.groups(reads, rows)
    assert split["kept"] == ["3 vdd 0101 0"]
    assert split["unlike_coupled_even"] == ["2 vdd 1010 16"] and split["unlike_coupled_odd"] == ["2 vdd 0101 16"]
    assert split["unlike_after_even"] == ["4 vddn 1010 20"] and split["unlike_after_odd"] == ["4 vddn 0101 20"]


def test_a_garbled_expect_line_fails(tmp_path):
    path = tmp_path / "bad.expect"
    path.write_text("# header\n582.5 vddn 01x1 0\n")
    with pytest.raises(mode_change.ModeChangeError, match="bad.expect:2"):
        mode_change.read_expect(path)


def test_a_missing_expect_file_or_group_fails(tmp_path):
    with pytest.raises(mode_change.ModeChangeError, match="cannot read"):
        mode_change.read_expect(tmp_path / "none.expect")
    with pytest.raises(mode_change.ModeChangeError, match="no read falls in"):
        mode_change.groups([("1 vddn 0101 0", "vddn", 0)], {0: 5, 1: 5})
