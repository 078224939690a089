"""The benches' stimulus: the committed files equal what the generator writes,
and the access lists cover what the bench descriptions say."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
stimulus = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stimulus)


@pytest.mark.parametrize("name", sorted(stimulus.BENCHES))
def test_committed_stimulus_is_current(name):
    spice, expect, cycles, _ = stimulus.build(name, stimulus.BENCHES[name]())
    folder = ROOT / "benches" / "stim"
    assert (folder / f"{name}.spice").read_text() == spice
    assert (folder / f"{name}.expect").read_text() == expect
    assert (folder / f"{name}.access").read_text() == cycles


def words(name, coupling):
    segment = [s for s in stimulus.BENCHES[name]() if s.cl == coupling][0]
    return segment.accesses


def test_func_tt_covers_every_row_pair_and_group():
    normal, coupled = words("func_tt", 0), words("func_tt", 1)
    assert len([a for a in normal if a.we]) == 16 and len([a for a in coupled if a.we]) == 16
    assert {a.addr >> 2 for a in normal} == set(range(16))
    assert {a.addr & 3 for a in normal} == set(range(4))
    assert {a.addr >> 3 for a in coupled} == set(range(8))
    assert {a.addr & 3 for a in coupled} == set(range(4))
    for accesses in (normal, coupled):
        bits = {(a.data >> b) & 1 for a in accesses for b in range(4)}
        assert bits == {0, 1}


def test_rw_coupled_writes_each_pair_twice_with_opposite_data_then_reads_all():
    accesses = words("rw_coupled", 1)
    writes = [a for a in accesses if a.we]
    reads = [a for a in accesses if not a.we]
    assert len(writes) == 16 and sorted((a.addr, a.data) for a in reads) == sorted((a.addr, a.data) for a in writes)
    for first, second in zip(writes[::2], writes[1::2]):
        assert first.addr >> 3 == second.addr >> 3 and first.data ^ second.data == 0b1111
    for before, after in zip(writes[1::2], writes[2::2]):
        # the next pair's first write goes to the group just written, with the opposite data
        assert before.addr & 3 == after.addr & 3 and before.data ^ after.data == 0b1111
    assert {a.addr & 3 for a in writes} == set(range(4))


def test_rw_normal_writes_every_row_neighbours_in_one_group_opposite():
    writes = [a for a in words("rw_normal", 0) if a.we]
    assert {a.addr >> 2 for a in writes} == set(range(16))
    for even, odd in zip(writes[::2], writes[1::2]):
        assert even.addr & 3 == odd.addr & 3 and even.data ^ odd.data == 0b1111
