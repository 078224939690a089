"""The benches' stimulus: the committed files equal what the generator writes,
every cell starts at the complement of its first write, every read changes
every output, and the access lists cover what the bench descriptions say.

The array is followed here from the committed .ic lines and .access files,
apart from the generator's own bookkeeping (stimulus.follow): bit b of word
group c sits in column 4c + b (column 0 is xio0, the drawn column); a cell's
bit is the level of its BL-side node, Q in an even row and QB in an odd row;
in coupling mode (cl = 1) a write reaches both rows of pair A[5:3], a read
the even row."""

import importlib.util
import re
import shlex
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STIM = ROOT / "benches" / "stim"
_spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
stimulus = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stimulus)
NAMES = sorted(stimulus.BENCHES)


@pytest.mark.parametrize("name", NAMES)
def test_committed_stimulus_is_current(name):
    spice, expect, cycles, _ = stimulus.build(name, stimulus.BENCHES[name]())
    assert (STIM / f"{name}.spice").read_text() == spice
    assert (STIM / f"{name}.expect").read_text() == expect
    assert (STIM / f"{name}.access").read_text() == cycles


def initial_cells(name):
    """{(row, column): bit} from the committed .ic lines, each cell's Q and QB
    opposite, both at 0 V or at the rail."""
    nodes = {}
    for line in (STIM / f"{name}.spice").read_text().splitlines():
        if line.startswith(".ic "):
            for col, node, row, value in re.findall(r"v\(xb\.xdut\.x(io0|col\d+)\.(qb?)(\d+)\)=(\S+)", line):
                column = 0 if col == "io0" else int(col[3:])
                assert value in ("0", "{vdd}", "{vddn}")
                nodes[(int(row), column, node)] = value != "0"
    cells = {}
    for row in range(16):
        for column in range(16):
            q, qb = nodes[(row, column, "q")], nodes[(row, column, "qb")]
            assert q != qb, (name, row, column)
            cells[(row, column)] = int(q if row % 2 == 0 else qb)
    return cells


def cycles(name):
    """[(rail, cl, ce, we, address, data)] from the committed .access file."""
    out = []
    for line in (STIM / f"{name}.access").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            _, rail, cl, ce, we, addr, data = line.split()
            out.append((rail, int(cl), int(ce), int(we), int(addr), int(data)))
    return out


def reached(cl, we, addr):
    group = addr & 3
    if not cl:
        rows = [addr >> 2]
    else:
        rows = [2 * (addr >> 3)] + ([2 * (addr >> 3) + 1] if we else [])
    return [[(r, 4 * group + b) for r in rows] for b in range(4)]


def run_array(name):
    """Follows the array; returns the reads [(address, expected, held)] and
    asserts that every cell's first write changes it and that pairs agree
    whenever coupling mode holds."""
    now, written, read = initial_cells(name), set(), []
    for rail, cl, ce, we, addr, data in cycles(name):
        if cl:
            for p in range(8):
                for column in range(16):
                    assert now[(2 * p, column)] == now[(2 * p + 1, column)], (name, p, column)
        if not ce:
            continue
        bits = reached(cl, we, addr)
        if we:
            for b, cells in enumerate(bits):
                for cell in cells:
                    if cell not in written:
                        assert now[cell] != data >> b & 1, f"{name}: cell {cell} starts at its first write"
                    now[cell] = data >> b & 1
                    written.add(cell)
        else:
            assert all(cells[0] in written for cells in bits), f"{name}: address {addr} read before written"
            read.append((addr, data, sum(now[cells[0]] << b for b, cells in enumerate(bits))))
    return read


@pytest.mark.parametrize("name", NAMES)
def test_no_cell_starts_at_its_first_write_and_reads_expect_the_array(name):
    reads = run_array(name)
    assert reads
    for addr, expected, held in reads:
        assert expected == held, f"{name}: read of {addr} expects {expected:04b}, the array holds {held:04b}"


@pytest.mark.parametrize("name", NAMES)
def test_every_write_flips_every_cell_it_reaches(name):
    """Not only a cell's first write: a write over a word written before (the
    falling timed reads' 0000 over 1111; func_tt's coupling-mode word that
    lies on a normal-mode word, written with its complement) flips every
    cell it reaches, in both rows of a coupled pair."""
    now = initial_cells(name)
    for rail, cl, ce, we, addr, data in cycles(name):
        if ce and we:
            for b, cells in enumerate(reached(cl, we, addr)):
                for cell in cells:
                    assert now[cell] != data >> b & 1, f"{name}: write of {data:04b} to {addr} leaves cell {cell}"
                    now[cell] = data >> b & 1


@pytest.mark.parametrize("name", NAMES)
def test_every_read_changes_every_output(name):
    words = [data for _, data, _ in run_array(name)]
    for before, after in zip(words, words[1:]):
        assert before ^ after == 0b1111, f"{name}: {before:04b} then {after:04b}"


@pytest.mark.parametrize("name", NAMES)
def test_every_slice_is_written_both_ways(name):
    # some cell of each slice goes 0 -> 1 and some 1 -> 0 at a write
    now, seen = initial_cells(name), set()
    for rail, cl, ce, we, addr, data in cycles(name):
        if ce and we:
            for b, cells in enumerate(reached(cl, we, addr)):
                for cell in cells:
                    if now[cell] != data >> b & 1:
                        seen.add((b, now[cell]))
                    now[cell] = data >> b & 1
    assert seen == {(b, v) for b in range(4) for v in (0, 1)}


def test_follow_refuses_a_write_that_does_not_change_a_cell():
    # func_tt's coupling-mode word on a normal-mode word written with the same data
    seg = [stimulus.Segment("vddn", 0, [stimulus.Access(1, 1, 0, 0b0101)]),
           stimulus.Segment("vdd", 1, [stimulus.Access(1, 1, 0, 0b0101)])]
    with pytest.raises(stimulus.StimulusError):
        stimulus.follow(seg)
    seg[1].accesses[0].data = 0b1010
    start, _ = stimulus.follow(seg)
    assert start[(0, 0)] == 0 and start[(1, 0)] == 1    # row 1 starts as row 0 then holds
    seg = [stimulus.Segment("vddn", 0, [stimulus.Access(1, 1, 0, 0b0101), stimulus.Access(1, 1, 4, 0b1010)]),
           stimulus.Segment("vdd", 1, [])]
    with pytest.raises(stimulus.StimulusError):      # pair 0 enters coupling mode split
        stimulus.follow(seg)


def words(name, coupling):
    segment = [s for s in stimulus.BENCHES[name]() if s.cl == coupling][0]
    return segment.accesses


def test_func_tt_covers_every_row_pair_and_group():
    normal, coupled = words("func_tt", 0), words("func_tt", 1)
    assert len({a.addr for a in normal if a.we}) == 16 and len([a for a in coupled if a.we]) == 16
    assert {a.addr for a in normal if a.we} == {a.addr for a in normal if not a.we}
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
    word = ~0b100 & 63                                   # A2 is no part of the word
    assert len(writes) == 16 and len(reads) == 16
    assert sorted((a.addr & word, a.data) for a in reads) == sorted((a.addr & word, a.data) for a in writes)
    for first, second in zip(writes[::2], writes[1::2]):
        assert first.addr >> 3 == second.addr >> 3 and first.data ^ second.data == 0b1111
    for before, after in zip(writes[1::2], writes[2::2]):
        # the next pair's first write goes to the group just written, with the opposite data
        assert before.addr & 3 == after.addr & 3 and before.data ^ after.data == 0b1111
    assert {a.addr & 3 for a in writes} == set(range(4))
    # the first read is in the pair last written
    assert reads[0].addr >> 3 == writes[-1].addr >> 3 and reads[0].addr != writes[-1].addr


def test_rw_coupled_drives_a2_both_ways():
    accesses = words("rw_coupled", 1)
    writes = {a.addr & ~0b100: a.addr for a in accesses if a.we}
    reads = {a.addr & ~0b100: a.addr for a in accesses if not a.we}
    high_low = [w for w in writes if writes[w] & 4 and not reads[w] & 4]
    low_high = [w for w in writes if not writes[w] & 4 and reads[w] & 4]
    assert len(high_low) >= 2 and len(low_high) >= 2


def test_rw_normal_writes_every_row_neighbours_in_one_group_opposite():
    """16 words written in row order, one a row, every word group four times;
    rows 2k+1 and 2k+2 in one group with opposite data (a write that also
    reached the row before it would change a word that is read); the two
    rows of a pair in different groups (func_tt enters coupling mode with
    every pair holding one value); rows 0 and 15 in group 0, the drawn
    column's near and worst words of access_normal."""
    writes = [a for a in words("rw_normal", 0) if a.we][:16]
    assert [a.addr >> 2 for a in writes] == list(range(16))
    assert sorted(a.addr & 3 for a in writes) == sorted(list(range(4)) * 4)
    for odd, even in zip(writes[1:15:2], writes[2:15:2]):
        assert odd.addr & 3 == even.addr & 3 and odd.data ^ even.data == 0b1111
    for even, odd in zip(writes[::2], writes[1::2]):
        assert even.addr & 3 != odd.addr & 3
    assert (writes[0].addr, writes[15].addr) == (0, stimulus.WORST_NORMAL)


def test_func_tt_normal_half_is_rw_normal():
    """func_tt's normal-mode cycles are rw_normal's, at the same times, and
    both decks run them with the same step control, so a run of rw_normal at
    tt would repeat func_tt."""
    rw, ft = cycles("rw_normal"), cycles("func_tt")
    assert ft[:len(rw)] == rw
    assert [line.split()[0] for line in (STIM / "func_tt.access").read_text().splitlines()[:2 + len(rw)]] == \
           [line.split()[0] for line in (STIM / "rw_normal.access").read_text().splitlines()[:2 + len(rw)]]
    assert not ft[len(rw)][2] and ft[len(rw) + 1][1] == 1     # one idle cycle, then coupling mode
    options = [[line for line in (ROOT / "benches" / deck).read_text().splitlines() if line.startswith(".options")]
               for deck in ("rw_normal.sp", "func_tt.sp")]
    assert options[0] == options[1] and ".options trtol=1" in options[0]
    # func_tt keeps trtol=1 through both halves: no step option in its
    # control section, which runs the transient once
    deck = (ROOT / "benches" / "func_tt.sp").read_text()
    control = deck[deck.index(".control"):].splitlines()
    assert control[1] == "run" and not any("trtol" in line or line == "resume" for line in control)
    # the mode change begins after the normal half's last cycle (the clock
    # stopped low)
    change = float(re.search(r"(?m)^\.csparam t_change1=([\d.]+)n$", (STIM / "func_tt.spice").read_text()).group(1))
    rises = [float(line.split()[0]) for line in (STIM / "func_tt.access").read_text().splitlines() if line[0] != "#"]
    normal_end = rises[len(rw)] + 50.0                    # the idle cycle after rw_normal's sequence
    assert change == normal_end and rises[len(rw) + 1] > change


def config():
    return tomllib.loads((ROOT / "signoff" / "eggtwin.toml").read_text())


def test_rw_normal_rows_hold_tt_on_func_tt():
    """Every row on rw_normal runs at the four corners other than tt, with a
    reason that names func_tt's normal half, and a row on func_tt's figure
    of the same check holds tt with the same bounds (the word rows: every
    read, by the count of reads in each bench's .expect)."""
    specs = config()["spec"]
    on_func_tt = {r["figure"]: r for r in specs if r["figure"].startswith("func_tt.") and r.get("corners") == ["tt"]}
    reads = {name: len([l for l in (STIM / f"{name}.expect").read_text().splitlines() if l and l[0] != "#"])
             for name in ("rw_normal", "func_tt")}
    rows = [r for r in specs if r["figure"].startswith("rw_normal.")]
    assert {r["figure"] for r in rows} >= {"rw_normal.words_ok", "rw_normal.split_mv",
                                           "rw_normal.seg_unaddressed_worst_share", "rw_normal.seg_bad_reads",
                                           "rw_normal.seg_bad_writes"}
    for row in rows:
        assert row["corners"] == ["ss_cold", "ff_hot", "sf_cold", "fs_hot"], row["name"]
        assert "func_tt's normal half" in row["reason"], row["name"]
        figure = row["figure"].split(".", 1)[1]
        twin = on_func_tt["func_tt." + (figure.replace("seg_", "seg_normal_", 1) if figure.startswith("seg_")
                                        else figure)]
        assert twin["name"] in row["reason"], row["name"]
        if figure == "words_ok":
            assert (row["min"], twin["min"]) == (reads["rw_normal"], reads["func_tt"])
        else:
            assert (row.get("min"), row.get("max")) == (twin.get("min"), twin.get("max")), row["name"]


def test_no_row_runs_access_normal():
    """access_normal's split is taken from rw_normal and func_tt; the bench
    stays for scripts/crossings.py, outside CI."""
    assert not [r for r in config()["spec"] if r["figure"].startswith("access_normal.")]
    assert "access_normal" in [b["name"] for b in config()["bench"]]


def access_post(bench):
    config = tomllib.loads((ROOT / "signoff" / "eggtwin.toml").read_text())
    post = next(b["post"] for b in config["bench"] if b["name"] == bench)
    args = shlex.split(post)
    return [int(args[k + 1]) for k, a in enumerate(args) if a == "--edge"], \
           [args[k + 1] for k, a in enumerate(args) if a == "--expect"]


@pytest.mark.parametrize("name, worst, cl", [("access", 56, 1), ("access_normal", 60, 0), ("rw_normal", 60, 0),
                                             ("func_tt", 60, 0)])
def test_access_times_both_polarities_at_the_worst_address_of_the_drawn_column(name, worst, cl):
    lines = cycles(name)
    edges, expects = access_post(name)
    timed = stimulus.ACCESS_EDGES if name.startswith("access") else stimulus.NORMAL_EDGES
    assert tuple(edges) == timed and expects == ["1111", "0000"]
    assert worst & 3 == 0                                # word group 0: column 0 is bit 0
    assert worst == (stimulus.WORST_COUPLED if cl else stimulus.WORST_NORMAL)
    assert (worst >> 3 if cl else worst >> 2) == (7 if cl else 15)
    reads = [k for k, c in enumerate(lines) if c[2] and not c[3]]
    for edge, word in zip(edges, expects):
        rail, c_l, ce, we, addr, data = lines[edge - 1]
        assert (c_l, ce, we, addr, f"{data:04b}") == (cl, 1, 0, worst, word)
        before = lines[max(k for k in reads if k < edge - 1)]
        assert before[5] ^ data == 0b1111                # the read before holds the complement
        assert before[4] & 3 == 0                        # through the drawn column too
    assert lines[edges[1] - 2][2:] == (1, 1, worst, 0)   # 0000 written over 1111 just before the falling read


def test_energy_reads_alternate_through_the_drawn_column():
    reads = [a for a in words("energy", 1) if not a.we]
    assert len(reads) == 8 and all(a.addr & 3 == 0 for a in reads)
    assert all(a.data ^ b.data == 0b1111 for a, b in zip(reads, reads[1:]))


def test_standby_stops_the_clock_low_for_its_whole_tail():
    """The standby bench's tail (benches/standby.sp averages its second
    quarter and its second half) is STANDBY_TAIL long, CLK and CE are low
    through it, and the run lasts past its end."""
    text = (STIM / "standby.spice").read_text()
    params = dict(re.findall(r"(\w+)=([\d.]+)n", re.search(r"(?m)^\.param t_read_first=.*$", text).group(0)))
    tail_from, tail_to = float(params["t_tail_from"]), float(params["t_tail_to"])
    assert tail_to - tail_from == stimulus.STANDBY_TAIL
    assert float(re.search(r"(?m)^\.param tstop=([\d.]+)n$", text).group(1)) > tail_to
    for pin in ("SCLK", "SCE"):
        points = re.search(rf"(?m)^VS\w+ {pin} 0 PWL\((.*)\)$", text).group(1).split()
        last_time, last_value = float(points[-2].rstrip("n")), points[-1]
        assert last_value == "0" and last_time < tail_from, pin


@pytest.mark.parametrize("name", NAMES)
def test_one_idle_cycle_before_the_accesses_and_none_after_the_last(name):
    """Idle cycles are simulated only where they are needed: one at the start
    (the macro's first edge captures the launch flip-flops' reset state), two
    in the access benches (their timed reads stay at CLK edges 6 and 8, whose
    figures keep their names), one
    after a mode change and one before it; the standby and energy benches
    keep their own (a closing idle cycle before the clock stops)."""
    lines = cycles(name)
    lead = next(k for k, c in enumerate(lines) if c[2])
    if name in ("standby", "energy"):               # their own idle cycles and tails
        return
    assert lead == (2 if name in ("access", "access_normal") else 1), name
    assert lines[-1][2] == 1, f"{name}: a closing idle cycle"
    for k, (before, after) in enumerate(zip(lines, lines[1:])):
        if before[0] != after[0]:                        # a mode change: idle on both sides
            assert not before[2] and not after[2] and lines[k + 2][2], name


@pytest.mark.parametrize("deck, name, half", [("access.sp", "access", 100), ("access_normal.sp", "access_normal", 25),
                                              ("model/macro.sp", "model", 30)])
def test_timing_decks_end_at_the_last_reads_clk_fall(deck, name, half):
    segment = stimulus.BENCHES[name]()[-1]
    assert segment.period / 2 == half
    text = (ROOT / "benches" / deck).read_text()
    assert re.search(rf"^\.tran 10n {{t_read_end - {half}n}} uic$", text, re.M), deck
    assert re.search(r"^\.options trtol=1$", text, re.M), deck


def test_the_lead_and_trail_rules_are_enforced():
    acc = [stimulus.Access(1, 1, 0, 0b0101)]
    with pytest.raises(stimulus.StimulusError):
        stimulus.build("x", [stimulus.Segment("vdd", 1, acc, lead=0)])
    with pytest.raises(stimulus.StimulusError):
        stimulus.build("x", [stimulus.Segment("vddn", 0, acc, 50.0, trail=0),
                             stimulus.Segment("vdd", 1, [stimulus.Access(1, 0, 0, 0b0101)], trail=0)])
