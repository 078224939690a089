"""Tests of the access-time measurement scripts/access.py on synthetic reads.

Every input is written by these tests at run time into pytest's tmp_path, in
the layout of ngspice ``wrdata FILE v(clk) v(q0) v(q1) v(q2) v(q3)``: ten
columns t CLK t Q0 t Q1 t Q2 t Q3. All signals are piecewise linear and
sampled at every break, so every crossing time below is exact.

The base file, rail 1.2 V (CLK edge at 0.6 V, bands above 1.08 V and below
0.12 V):

  CLK rises 10.0-10.4 ns (edge 1 at 10.2 ns), falls 60.0-60.4 ns,
      rises 110.0-110.4 ns (edge 2 at 110.2 ns), falls 160.0-160.4 ns; 200 ns.
  Read 1 (edge 1), outputs 0101 -> 1010 (Q3..Q0):
      Q3 rises 12-14 ns: above 1.08 V at 12 + 0.9 * 2 = 13.8 ns
      Q2 falls 12-13 ns: below 0.12 V at 12 + 0.9 * 1 = 12.9 ns
      Q1 rises 15-17 ns: above 1.08 V at 16.8 ns, the last bit
      Q0 falls 12-14 ns: below 0.12 V at 13.8 ns
      access = 16.8 - 10.2 = 6.6 ns
  Read 2 (edge 2), outputs 1010 -> 0011:
      Q3 falls 112-113 ns: below 0.12 V at 112.9 ns
      Q0 rises 112-114 ns: above 1.08 V at 113.8 ns, the last bit
      Q2 and Q1 hold their value and take no part
      access = 113.8 - 110.2 = 3.6 ns
"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "access.py"

_spec = importlib.util.spec_from_file_location("access", SCRIPT)
access_mod = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(access_mod)

VDD = 1.2
END = 200.0
CLK = [(0, 0), (10, 0), (10.4, VDD), (60, VDD), (60.4, 0), (110, 0),
       (110.4, VDD), (160, VDD), (160.4, 0), (END, 0)]
BASE = {  # bit: PWL in (ns, V)
    3: [(0, 0), (12, 0), (14, VDD), (112, VDD), (113, 0), (END, 0)],
    2: [(0, VDD), (12, VDD), (13, 0), (END, 0)],
    1: [(0, 0), (15, 0), (17, VDD), (END, VDD)],
    0: [(0, VDD), (12, VDD), (14, 0), (112, 0), (114, VDD), (END, VDD)],
}
READ1 = 16.8 - 10.2
READ2 = 113.8 - 110.2


def write_wrdata(path, clk=CLK, bits=None):
    """Sample CLK and Q0..Q3 at every break (plus a 1 ns grid), in seconds."""
    bits = {**BASE, **(bits or {})}
    waves = [clk] + [bits[b] for b in range(4)]
    times = set(np.arange(0.0, END + 0.5, 1.0))
    for wave in waves:
        times |= {t for t, _ in wave}
    t = np.array(sorted(times))
    columns = []
    for wave in waves:
        wt, wv = zip(*wave)
        columns += [t * 1e-9, np.interp(t, wt, wv)]
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{v: .9e}" for v in row) + "\n"
                            for row in rows))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    out = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def measure(path, edge, expect, *more):
    return figures(run(path, "--vdd", VDD, "--edge", edge, "--expect", expect,
                       *more))


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), result.stderr


@pytest.fixture
def base(tmp_path):
    return write_wrdata(tmp_path / "base.txt")


def test_first_read(base):
    got = measure(base, 1, "1010")
    assert list(got) == ["t_access_ns", "read_ok"]
    assert got["t_access_ns"] == pytest.approx(READ1, abs=1e-4)
    assert got["read_ok"] == 1


def test_second_read_times_from_second_edge(base):
    # Timed from the second rising edge, not the falling one at 60.2 ns.
    got = measure(base, 2, "0011")
    assert got == {"t_access_ns": pytest.approx(READ2, abs=1e-4), "read_ok": 1}


def test_bit_order_is_q3_first(base):
    # 1010 and 0011 read backwards are 0101 and 1100: both wrong words.
    assert measure(base, 1, "0101") == {"read_ok": 0}
    assert measure(base, 2, "1100") == {"read_ok": 0}


def test_wrong_edge_reads_wrong_word(base):
    assert measure(base, 2, "1010") == {"read_ok": 0}
    assert measure(base, 1, "0011") == {"read_ok": 0}


def test_missing_edge_fails(base):
    assert_fails(run(base, "--vdd", VDD, "--edge", 3, "--expect", "0011"))
    assert_fails(run(base, "--vdd", VDD, "--edge", 0, "--expect", "1010"))


@pytest.mark.parametrize("late", [0, 1, 2, 3])
def test_late_bit_sets_access(tmp_path, late):
    # Each bit in turn settles last: it ramps over 17.1-18.1 ns and so enters
    # its band (1.08 V rising, 0.12 V falling) at 17.1 + 0.9 = 18.0 ns; the
    # others ramp over 12-13 ns (12.9 ns). Access = 18.0 - 10.2 = 7.8 ns.
    early_rise = [(0, 0), (12, 0), (13, VDD), (END, VDD)]
    early_fall = [(0, VDD), (12, VDD), (13, 0), (END, 0)]
    late_rise = [(0, 0), (17.1, 0), (18.1, VDD), (END, VDD)]
    late_fall = [(0, VDD), (17.1, VDD), (18.1, 0), (END, 0)]
    word = "1010"                                   # Q3..Q0
    bits = {}
    for bit in range(4):
        high = word[3 - bit] == "1"
        if bit == late:
            bits[bit] = late_rise if high else late_fall
        else:
            bits[bit] = early_rise if high else early_fall
    path = write_wrdata(tmp_path / "late.txt", bits=bits)
    got = measure(path, 1, word, "--window", 50)
    assert got == {"t_access_ns": pytest.approx(18.0 - 10.2, abs=1e-4),
                   "read_ok": 1}


def test_glitch_last_entry_counts(tmp_path):
    # Q3 reaches the rail at 13.8 ns, sags to 0.96 V at 20 ns and climbs back
    # to 1.2 V at 22 ns: it re-enters above 1.08 V at 20 + 2 * 0.12/0.24 =
    # 21 ns. Access = 21 - 10.2 = 10.8 ns.
    q3 = [(0, 0), (12, 0), (14, VDD), (19, VDD), (20, 0.96), (22, VDD),
          (END, VDD)]
    path = write_wrdata(tmp_path / "glitch.txt", bits={3: q3})
    got = measure(path, 1, "1010")
    assert got == {"t_access_ns": pytest.approx(21.0 - 10.2, abs=1e-4),
                   "read_ok": 1}


def test_glitch_inside_the_band_does_not_count(tmp_path):
    # A sag to 1.10 V stays above 1.08 V: the access stays 6.6 ns.
    q3 = [(0, 0), (12, 0), (14, VDD), (19, VDD), (20, 1.10), (22, VDD),
          (END, VDD)]
    path = write_wrdata(tmp_path / "sag.txt", bits={3: q3})
    assert measure(path, 1, "1010")["t_access_ns"] == pytest.approx(READ1,
                                                                    abs=1e-4)


def test_bit_short_of_its_rail_fails_the_read(tmp_path):
    # Q1 stops at 1.0 V, under the 1.08 V band: read_ok 0, no access time,
    # and a failed read is a result (exit 0).
    q1 = [(0, 0), (15, 0), (17, 1.0), (END, 1.0)]
    path = write_wrdata(tmp_path / "short.txt", bits={1: q1})
    assert measure(path, 1, "1010") == {"read_ok": 0}


def test_window(base):
    # The window ends at 10.2 + 5 = 15.2 ns, before Q1 settles: read_ok 0.
    assert measure(base, 1, "1010", "--window", 5) == {"read_ok": 0}
    got = measure(base, 1, "1010", "--window", 8)
    assert got == {"t_access_ns": pytest.approx(READ1, abs=1e-4), "read_ok": 1}
    # A window past the end of the file cannot be checked.
    assert_fails(run(base, "--vdd", VDD, "--edge", 2, "--expect", "0011",
                     "--window", 100))


def test_prefix(base):
    got = measure(base, 2, "0011", "--prefix", "access_cl")
    assert got == {"access_cl_t_access_ns": pytest.approx(READ2, abs=1e-4),
                   "access_cl_read_ok": 1}


def test_outputs_that_never_move_are_no_read(tmp_path):
    # The outputs already hold 1010 at the edge and keep it: nothing shows
    # that the read took place, so it is not a good read (a result, exit 0).
    held = {3: [(0, VDD), (END, VDD)], 2: [(0, 0), (END, 0)],
            1: [(0, VDD), (END, VDD)], 0: [(0, 0), (END, 0)]}
    path = write_wrdata(tmp_path / "held.txt", bits=held)
    assert measure(path, 1, "1010") == {"read_ok": 0}


def test_module_interface():
    t = np.array([0, 1, 1.2, 2, 3, 4, 5, 6]) * 1e-9
    clk = np.array([0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])        # edge 1.1 ns
    q = [np.array([0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2])] * 4         # 1.08 V at 2.9 ns
    read_ok, t_access = access_mod.access(t, clk, q, 1.2, 1, "1111")
    assert read_ok and t_access == pytest.approx(1.8e-9, abs=1e-15)
    assert access_mod.access(t, clk, q, 1.2, 1, "1110") == (False, None)
    assert access_mod.access(t, clk, q, 1.2, 1, "0000") == (False, None)   # no bit moves
    with pytest.raises(access_mod.AccessError):
        access_mod.access(t, clk, q, 1.2, 2, "1111")


@pytest.mark.parametrize("args", [
    ["--vdd", 1.8, "--edge", 1, "--expect", "1010"],     # CLK peaks at 1.2 V
    ["--vdd", 0, "--edge", 1, "--expect", "1010"],
    ["--vdd", VDD, "--edge", 1, "--expect", "101"],
    ["--vdd", VDD, "--edge", 1, "--expect", "10x0"],
    ["--vdd", VDD, "--edge", 1.5, "--expect", "1010"],
    ["--vdd", VDD, "--edge", 1, "--expect", "1010", "--window", -1],
    ["--vdd", VDD, "--edge", 1, "--expect", "1010", "--prefix", "Bad"],
    ["--edge", 1, "--expect", "1010"],
], ids=["wrong-vdd", "zero-vdd", "short-word", "bad-digit", "fractional-edge",
        "negative-window", "bad-prefix", "no-vdd"])
def test_bad_arguments_fail(base, args):
    assert_fails(run(base, *args))


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.txt", "--vdd", VDD, "--edge", 1,
                     "--expect", "1010"))


def _garble(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))
    return path


@pytest.mark.parametrize("change", [
    lambda ls: ls[:30] + [ls[30].replace("e-", "e_", 1)] + ls[31:],
    lambda ls: ["time v(clk) time v(q0)\n"] + ls,
    lambda ls: ls[:30] + [ls[30].rsplit(" ", 2)[0] + "\n"] + ls[31:],
    lambda ls: ls[:30] + ["\n"] + ls[30:],
    lambda ls: ls[:30] + ls[31:32] + ls[30:31] + ls[32:],   # time goes back
    lambda ls: [" ".join(l.split()[:-2]) + "\n" for l in ls],
    lambda ls: [" ".join(l.split()[:2] + ["1e-3"] + l.split()[3:]) + "\n"
                for l in ls],                              # time columns differ
], ids=["bad-number", "header", "short-line", "blank-line", "time-back",
        "eight-columns", "time-mismatch"])
def test_garbled_file_fails(base, change):
    assert_fails(run(_garble(base, change), "--vdd", VDD, "--edge", 1,
                     "--expect", "1010"))


# Several reads and the data-line split at SAE.
#
# The split file (wrdata of v(sae) v(dl0) v(dlb0) ... v(dl3) v(dlb3)) holds,
# for each read, SAE rising over 1.0-1.4 ns after the read's CLK edge (0.6 V,
# half the rail, at edge + 1.2 ns; 90% of the rail at edge + 1.36 ns) and
# falling 4 ns later; each slice's data line on the side that the word reads
# (DL for a 0, DLB for a 1) falls linearly from the rail at the edge, so that
# at edge + 1.2 ns it lies the slice's split below the other, which stays at
# the rail; it falls on to 0.2 V at edge + 3 ns and is precharged back at
# edge + 40 ns. With the splits below, a level other than half the rail, the
# falling SAE edge, the other side's line or a swapped DL and DLB give other
# numbers.

EDGES = (10.2, 110.2)
SAE_AT = 1.2                  # ns after the edge


def write_split(path, splits, words=("1010", "0011"), sae=(True, True),
                end=END):
    """splits[k][b] (V): slice b's split at SAE in read k; words[k] the word
    (Q3..Q0) whose side falls; sae[k] False: no SAE pulse in read k."""
    sae_wave = [(0, 0)]
    for edge, pulse in zip(EDGES, sae):
        if pulse:
            sae_wave += [(edge + 1.0, 0), (edge + 1.4, VDD), (edge + 5.0, VDD),
                         (edge + 5.4, 0)]
    sae_wave.append((end, 0))
    waves = [sae_wave]
    for bit in range(4):
        dl, dlb = [(0, VDD)], [(0, VDD)]
        for edge, word, split in zip(EDGES, words, splits):
            falls = dlb if word[3 - bit] == "1" else dl
            slope = split[bit] / SAE_AT
            falls += [(edge, VDD), (edge + SAE_AT, VDD - split[bit]),
                      (edge + 3.0, 0.2), (edge + 40, 0.2), (edge + 41, VDD)]
            if falls is dl:
                dlb += [(edge, VDD)]
            else:
                dl += [(edge, VDD)]
            assert slope > 0
        dl.append((end, VDD))
        dlb.append((end, VDD))
        waves += [dl, dlb]
    times = set(np.arange(0.0, end + 0.5, 1.0))
    for wave in waves:
        times |= {t for t, _ in wave}
    t = np.array(sorted(times))
    columns = []
    for wave in waves:
        wt, wv = zip(*wave)
        columns += [t * 1e-9, np.interp(t, wt, wv)]
    path.write_text("".join(" ".join(f"{v: .9e}" for v in row) + "\n"
                            for row in np.column_stack(columns)))
    return path


SPLITS = ((0.30, 0.25, 0.40, 0.35), (0.50, 0.45, 0.20, 0.60))


def both(base, split, *more):
    return figures(run(base, "--vdd", VDD, "--edge", 1, "--expect", "1010",
                       "--edge", 2, "--expect", "0011", "--split", split,
                       *more))


def test_split_of_one_read(base, tmp_path):
    split = write_split(tmp_path / "split.txt", SPLITS)
    got = measure(base, 1, "1010", "--split", split)
    assert list(got) == ["t_access_ns", "read_ok", "split_mv"]
    assert got["split_mv"] == pytest.approx(250.0, abs=0.01)   # slice 1
    got = measure(base, 2, "0011", "--split", split)
    assert got["split_mv"] == pytest.approx(200.0, abs=0.01)   # slice 2


def test_two_reads_worst_time_and_least_split(base, tmp_path):
    split = write_split(tmp_path / "split.txt", SPLITS)
    got = both(base, split)
    assert got == {
        "edge1_t_access_ns": pytest.approx(READ1, abs=1e-4), "edge1_read_ok": 1,
        "edge1_split_mv": pytest.approx(250.0, abs=0.01),
        "edge2_t_access_ns": pytest.approx(READ2, abs=1e-4), "edge2_read_ok": 1,
        "edge2_split_mv": pytest.approx(200.0, abs=0.01),
        "t_access_ns": pytest.approx(READ1, abs=1e-4), "read_ok": 1,
        "split_mv": pytest.approx(200.0, abs=0.01)}


def test_worst_in_the_other_order(tmp_path):
    # Read 2 now the slower (Q0 rises 117-119 ns: 1.08 V at 118.8 ns, access
    # 8.6 ns against read 1's 6.6 ns) and read 1 the smaller split (slice 0
    # at 150 mV against read 2's least, 200 mV).
    q0 = [(0, VDD), (12, VDD), (14, 0), (117, 0), (119, VDD), (END, VDD)]
    base = write_wrdata(tmp_path / "late.txt", bits={0: q0})
    split = write_split(tmp_path / "split.txt",
                        ((0.15, 0.25, 0.40, 0.35), SPLITS[1]))
    got = both(base, split)
    assert got["edge2_t_access_ns"] == pytest.approx(118.8 - 110.2, abs=1e-4)
    assert got["t_access_ns"] == pytest.approx(118.8 - 110.2, abs=1e-4)
    assert got["split_mv"] == pytest.approx(150.0, abs=0.01)
    assert got["edge1_split_mv"] == pytest.approx(150.0, abs=0.01)


def test_edge_order_on_the_command_line_does_not_matter(base, tmp_path):
    split = write_split(tmp_path / "split.txt", SPLITS)
    got = figures(run(base, "--vdd", VDD, "--edge", 2, "--expect", "0011",
                      "--edge", 1, "--expect", "1010", "--split", split))
    assert got["t_access_ns"] == pytest.approx(READ1, abs=1e-4)
    assert got["split_mv"] == pytest.approx(200.0, abs=0.01)


def test_failed_read_still_prints_read_ok_and_split(base, tmp_path):
    # Read 2 expects 1100 where 0011 was read: the read is bad; its split
    # is taken on the side that 1100 reads, so every slice lies the wrong
    # way by its split (0.50, 0.45, 0.20, 0.60 V): the least is -600 mV
    # (slice 3).
    split = write_split(tmp_path / "split.txt", SPLITS)
    got = figures(run(base, "--vdd", VDD, "--edge", 1, "--expect", "1010",
                      "--edge", 2, "--expect", "1100", "--split", split))
    assert got["edge1_read_ok"] == 1 and got["edge2_read_ok"] == 0
    assert "edge2_t_access_ns" not in got and "t_access_ns" not in got
    assert got["read_ok"] == 0
    assert got["split_mv"] == pytest.approx(-600.0, abs=0.01)


def test_no_sae_pulse_gives_no_split(base, tmp_path):
    split = write_split(tmp_path / "split.txt", SPLITS, sae=(True, False))
    got = both(base, split)
    assert got["read_ok"] == 1 and got["edge1_split_mv"] == pytest.approx(250.0, abs=0.01)
    assert "edge2_split_mv" not in got and "split_mv" not in got


def test_split_module_interface():
    # SAE crosses 0.6 V rising at 2.5 ns and falling at 6.5 ns. DL of slice 0
    # falls from 1.2 V at 2 ns to 0.2 V at 3 ns: 0.7 V at 2.5 ns, 0.5 V below
    # its DLB; slices 1 to 3 hold DL 0.9 V against DLB 1.2 V: 0.3 V.
    t = np.array([0, 2, 2.5, 3, 6, 7, 10]) * 1e-9
    sae = np.array([0, 0, 0.6, 1.2, 1.2, 0, 0])
    dl = [np.array([1.2, 1.2, 0.7, 0.2, 0.2, 0.2, 0.2])] + [np.full(7, 0.9)] * 3
    dlb = [np.full(7, 1.2)] * 4
    got = access_mod.split_at_sae(t, sae, dl, dlb, 1e-9, 10e-9, 1.2, "0000")
    assert got == pytest.approx(0.3, abs=1e-12)                 # slices 1-3
    got = access_mod.split_at_sae(t, sae, dl, dlb, 1e-9, 10e-9, 1.2, "1110")
    assert got == pytest.approx(-0.3, abs=1e-12)                # read as 1
    dlb = [np.full(7, 1.2)] + [np.full(7, 0.6)] * 3             # slices 1-3 read 1
    got = access_mod.split_at_sae(t, sae, dl, dlb, 1e-9, 10e-9, 1.2, "1110")
    assert got == pytest.approx(0.3, abs=1e-12)
    got = access_mod.split_at_sae(t, sae, [dl[0]] * 4, [dlb[0]] * 4, 1e-9, 10e-9, 1.2, "0000")
    assert got == pytest.approx(0.5, abs=1e-12)
    # the window starts after the rising crossing: only the fall is left
    assert access_mod.split_at_sae(t, sae, dl, dlb, 3e-9, 10e-9, 1.2, "0000") is None


@pytest.mark.parametrize("change", [
    lambda ls: ls[:30] + [ls[30].replace("e-", "e_", 1)] + ls[31:],
    lambda ls: [" ".join(l.split()[:-2]) + "\n" for l in ls],
    lambda ls: [" ".join(l.split()[:2] + ["1e-3"] + l.split()[3:]) + "\n"
                for l in ls],
    lambda ls: ls[:30] + ["\n"] + ls[30:],
    lambda ls: ls[:100],                                  # ends before read 2
], ids=["bad-number", "sixteen-columns", "time-mismatch", "blank-line",
        "short"])
def test_garbled_split_file_fails(base, tmp_path, change):
    split = _garble(write_split(tmp_path / "split.txt", SPLITS), change)
    assert_fails(run(base, "--vdd", VDD, "--edge", 1, "--expect", "1010",
                     "--edge", 2, "--expect", "0011", "--split", split))


def test_missing_split_file_fails(base, tmp_path):
    assert_fails(run(base, "--vdd", VDD, "--edge", 1, "--expect", "1010",
                     "--split", tmp_path / "absent.txt"))


@pytest.mark.parametrize("args", [
    ["--edge", 1, "--expect", "1010", "--edge", 2],
    ["--edge", 1, "--expect", "1010", "--expect", "0011"],
    ["--edge", 1, "--expect", "1010", "--edge", 1, "--expect", "1010"],
], ids=["edge-without-word", "word-without-edge", "edge-twice"])
def test_unpaired_reads_fail(base, args):
    assert_fails(run(base, "--vdd", VDD, *args))
