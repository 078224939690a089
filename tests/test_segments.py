"""Tests of the segment, SAE and select checks scripts/segments.py on
synthetic transients.

Every input is written by these tests at run time into pytest's tmp_path:
WAVES in the layout of ngspice ``wrdata`` (152 columns, time and value of
clk preb sae wen csel0..3 q0..3 wl0_0 .. wl15_3) and ACCESS with one cycle a
line. Every signal is a sum of trapezoid pulses, sampled at every break and
on a 1 ns grid, so linear interpolation between samples is exact and every
crossing and interpolated value below is known in closed form.

A standard cycle at nominal rise R (ns), rail V (100 ns a cycle):

  CLK   rises R .. R+0.2 (50% at R+0.1), falls R+50 .. R+50.2
  PREB  and CSEL[c] of the addressed group, when ce = 1: R+1 .. R+52
  read: the addressed segments R+3 .. R+20, SAE R+10 .. R+48
  write: the addressed segments R+3 .. R+45, WEN R+2 .. R+49
  Q0..Q3 stay at 0 V.

so a clean cycle gives no bad cycle, no unaddressed segment above 0 V and
every select change at 0 V on every segment.
"""

import contextlib
import importlib.util
import io
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "segments.py"

_spec = importlib.util.spec_from_file_location("segments", SCRIPT)
seg = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(seg)

VDD = 1.2
VDDN = 1.8
PERIOD = 100.0
RAMP = 0.2


def raised(kind, addr, cl):
    """The segments that a cycle raises, read off the address bits A5..A0
    (kept apart from the script's own map)."""
    if kind == "idle":
        return []
    bits = f"{addr:06b}"
    group = int(bits[4:], 2)
    if not cl:
        return [f"wl{int(bits[:4], 2)}_{group}"]
    pair = int(bits[:3], 2)
    rows = [2 * pair, 2 * pair + 1] if kind == "write" else [2 * pair]
    return [f"wl{row}_{group}" for row in rows]


class Bench:
    """Pulses of the 76 vectors and the ACCESS lines that go with them."""

    def __init__(self):
        self.pulses = defaultdict(list)
        self.lines = []
        self.end = 0.0

    def pulse(self, name, rise, fall, height, up=RAMP, down=RAMP):
        """A trapezoid: 0 V until rise, height from rise + up to fall, 0 V
        again from fall + down (ns, V)."""
        assert name in seg.VECTORS, name
        assert rise + up <= fall
        self.pulses[name].append((rise, up, fall, down, height))

    def cycle(self, rise, kind="read", addr=5, cl=0, rail="vdd", segs=None,
              sae=None, data=0):
        """A standard cycle; segs (names) replaces the segments it raises,
        sae=False leaves SAE out of a read, sae=True puts it in a write."""
        volts = {"vdd": VDD, "vddn": VDDN}[rail]
        ce, we = {"idle": (0, 0), "read": (1, 0), "write": (1, 1)}[kind]
        self.lines.append(f"{rise:.3f} {rail} {cl} {ce} {we} {addr} {data}")
        self.pulse("clk", rise, rise + 50, volts)
        if ce:
            self.pulse("preb", rise + 1, rise + 52, volts)
            self.pulse(f"csel{addr & 3}", rise + 1, rise + 52, volts)
        for name in raised(kind, addr, cl) if segs is None else segs:
            self.pulse(name, rise + 3, rise + (20 if kind == "read" else 45),
                       volts)
        if (kind == "read" and sae is not False) or sae is True:
            self.pulse("sae", rise + 10, rise + 48, volts)
        if kind == "write":
            self.pulse("wen", rise + 2, rise + 49, volts)
        self.end = max(self.end, rise + PERIOD)
        return self

    def sample(self):
        times = set(np.arange(0.0, self.end + 0.5, 1.0))
        for pulses in self.pulses.values():
            for rise, up, fall, down, _ in pulses:
                times |= {rise, rise + up, fall, fall + down}
        t = np.array(sorted(x for x in times if 0.0 <= x <= self.end))
        values = {}
        for name in seg.VECTORS:
            v = np.zeros_like(t)
            for rise, up, fall, down, height in self.pulses[name]:
                v += np.interp(t, [rise, rise + up, fall, fall + down],
                               [0.0, height, height, 0.0], left=0.0, right=0.0)
            values[name] = v
        return t, values

    def write(self, folder, columns=None, access=None):
        t, values = self.sample()
        cols = []
        for name in seg.VECTORS:
            cols += [t * 1e-9, values[name]]
        rows = np.column_stack(cols)
        if columns is not None:
            rows = rows[:, :columns]
        waves = folder / "waves.txt"
        waves.write_text("".join(" ".join(f"{v: .12e}" for v in row) + "\n"
                                 for row in rows))
        acc = folder / "access.txt"
        acc.write_text("# rise_ns rail cl ce we addr data\n"
                       + "\n".join(self.lines if access is None else access)
                       + "\n")
        return waves, acc


def run(folder, bench, *options, vdd=VDD, vddn=None, **write):
    """Runs main() in-process; returns (exit code, figures, stderr)."""
    waves, acc = bench.write(folder, **write)
    return run_files(waves, acc, *options, vdd=vdd, vddn=vddn)


def run_files(waves, acc, *options, vdd=VDD, vddn=None, program=False):
    """Runs the script on two files, in-process or (program=True) as a
    program; returns (exit code, figures, stderr)."""
    argv = [str(waves), str(acc), "--vdd", str(vdd), *options]
    if vddn is not None:
        argv += ["--vddn", str(vddn)]
    return call(argv, program)


def call(argv, program=False):
    if program:
        result = subprocess.run([sys.executable, str(SCRIPT), *argv], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        return result.returncode, parse(result.stdout), result.stderr
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = seg.main(argv)
    return code, parse(out.getvalue()), err.getvalue()


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def figures(folder, bench, *options, **kw):
    code, fig, err = run(folder, bench, *options, **kw)
    assert code == 0, err
    assert err == ""
    return fig


def fails(folder, bench, *options, words=(), **kw):
    code, fig, err = run(folder, bench, *options, **kw)
    assert code != 0
    assert fig == {}
    assert err.startswith("error: ") and err.count("\n") == 1, err
    for word in words:
        assert word in err, err
    return err


# ---------------------------------------------------------------- map

@pytest.mark.parametrize("cl, ce, we, addr, names", [
    (0, 1, 0, 5, ("wl1_1",)),
    (0, 1, 1, 6, ("wl1_2",)),
    (0, 1, 0, 63, ("wl15_3",)),
    (0, 1, 1, 0, ("wl0_0",)),
    (1, 1, 0, 13, ("wl2_1",)),              # A[2] = 1 ignored
    (1, 1, 0, 9, ("wl2_1",)),
    (1, 1, 1, 13, ("wl2_1", "wl3_1")),
    (1, 1, 1, 62, ("wl14_2", "wl15_2")),
    (1, 1, 0, 62, ("wl14_2",)),
    (0, 0, 0, 5, ()),
    (1, 0, 1, 13, ()),
])
def test_address_map(cl, ce, we, addr, names):
    cyc = seg.Cycle(1, 0.0, "vdd", VDD, cl, ce, we, addr, 0)
    assert tuple(cyc.addressed()) == names
    kind = "idle" if not ce else ("write" if we else "read")
    assert tuple(raised(kind, addr, cl)) == names


# ---------------------------------------------------------------- reads

def test_clean_normal_read(tmp_path):
    """Address 5 is row 1, group 1: one clean pulse of WL[1][1] and of SAE."""
    fig = figures(tmp_path, Bench().cycle(10, "read", 5))
    assert fig == {"seg_cycles": 1, "seg_reads": 1, "seg_writes": 0,
                   "seg_bad_reads": 0, "seg_bad_writes": 0,
                   "seg_unaddressed_max_mv": 0.0,
                   "seg_unaddressed_worst_share": 0.0,
                   "seg_select_worst_mv": 0.0}


def test_read_segment_pulsing_twice_is_bad(tmp_path):
    bench = Bench().cycle(10, "read", 5, segs=[])
    bench.pulse("wl1_1", 13, 18, VDD)
    bench.pulse("wl1_1", 22, 28, VDD)
    fig = figures(tmp_path, bench)
    assert fig["seg_bad_reads"] == 1
    assert fig["seg_unaddressed_max_mv"] == 0.0


@pytest.mark.parametrize("height, bad", [(0.55, 1), (0.65, 0), (1.1, 0)])
def test_read_rise_is_through_half_the_rail(tmp_path, height, bad):
    """0.55 V does not reach 0.6 V (50% of 1.2 V); 0.65 V does."""
    bench = Bench().cycle(10, "read", 5, segs=[])
    bench.pulse("wl1_1", 13, 30, height)
    assert figures(tmp_path, bench)["seg_bad_reads"] == bad


def test_read_segment_only_falling_is_bad(tmp_path):
    """High before the rise and falling in the cycle: no rise in the cycle."""
    bench = Bench().cycle(10, "read", 5, segs=[])
    bench.pulse("wl1_1", 2, 20, VDD)
    assert figures(tmp_path, bench)["seg_bad_reads"] == 1


@pytest.mark.parametrize("addr, raised, bad, unaddressed", [
    (6, "wl1_2", 0, 0.0),        # row 6 >> 2 = 1, group 6 & 3 = 2
    (6, "wl2_1", 1, 1200.0),     # row and group swapped
    (52, "wl13_0", 0, 0.0),
    (52, "wl12_0", 1, 1200.0),    # row of the pair, as in coupling mode
])
def test_normal_mode_address_map(tmp_path, addr, raised, bad, unaddressed):
    fig = figures(tmp_path, Bench().cycle(10, "read", addr, segs=[raised]))
    assert fig["seg_bad_reads"] == bad
    assert fig["seg_unaddressed_max_mv"] == unaddressed


def test_read_without_sae_is_bad(tmp_path):
    fig = figures(tmp_path, Bench().cycle(10, "read", 5, sae=False))
    assert fig["seg_bad_reads"] == 1


def test_read_with_two_sae_pulses_is_bad(tmp_path):
    bench = Bench().cycle(10, "read", 5, sae=False)
    bench.pulse("sae", 20, 25, VDD)
    bench.pulse("sae", 30, 35, VDD)
    assert figures(tmp_path, bench)["seg_bad_reads"] == 1


def test_q_moving_in_a_read_is_not_bad(tmp_path):
    bench = Bench().cycle(10, "read", 5)
    bench.pulse("q2", 25, 80, VDD)
    assert figures(tmp_path, bench)["seg_bad_reads"] == 0


def test_coupling_read_raises_the_even_row_only(tmp_path):
    """Address 13: pair 1, group 1, A[2] ignored: WL[2][1] alone."""
    fig = figures(tmp_path, Bench().cycle(10, "read", 13, cl=1))
    assert fig["seg_bad_reads"] == 0
    assert fig["seg_unaddressed_max_mv"] == 0.0


def test_coupling_read_that_raises_the_odd_row(tmp_path):
    bench = Bench().cycle(10, "read", 13, cl=1)
    bench.pulse("wl3_1", 13, 20, 0.3)
    fig = figures(tmp_path, bench)
    assert fig["seg_bad_reads"] == 0
    assert fig["seg_unaddressed_max_mv"] == pytest.approx(300.0, abs=1e-3)
    assert fig["seg_unaddressed_worst_share"] == pytest.approx(0.25, abs=1e-5)


# ---------------------------------------------------------------- writes

def test_coupling_write_raises_both_rows(tmp_path):
    fig = figures(tmp_path, Bench().cycle(10, "write", 13, cl=1))
    assert fig["seg_writes"] == 1 and fig["seg_reads"] == 0
    assert fig["seg_bad_writes"] == 0
    assert fig["seg_unaddressed_max_mv"] == 0.0


@pytest.mark.parametrize("raised", [["wl2_1"], ["wl3_1"], ["wl2_1", "wl4_1"]])
def test_coupling_write_missing_a_row_is_bad(tmp_path, raised):
    fig = figures(tmp_path, Bench().cycle(10, "write", 13, cl=1, segs=raised))
    assert fig["seg_bad_writes"] == 1


def test_normal_write_clean(tmp_path):
    fig = figures(tmp_path, Bench().cycle(10, "write", 13))
    assert fig["seg_bad_writes"] == 0       # row 3, group 1
    assert fig["seg_unaddressed_max_mv"] == 0.0


def test_sae_in_a_write_is_bad(tmp_path):
    fig = figures(tmp_path, Bench().cycle(10, "write", 5, sae=True))
    assert fig["seg_bad_writes"] == 1


def test_sae_held_into_a_write_is_bad(tmp_path):
    """SAE of the read before still high at the write's rise."""
    bench = Bench().cycle(10, "read", 5, sae=False).cycle(110, "write", 6)
    bench.pulse("sae", 20, 115, VDD)
    fig = figures(tmp_path, bench)
    assert (fig["seg_bad_reads"], fig["seg_bad_writes"]) == (0, 1)


@pytest.mark.parametrize("height, bad", [(0.65, 1), (0.55, 0)])
def test_q_crossing_in_a_write_is_bad(tmp_path, height, bad):
    bench = Bench().cycle(10, "write", 5)
    bench.pulse("q2", 25, 40, height)
    assert figures(tmp_path, bench)["seg_bad_writes"] == bad


def test_q_falling_in_a_write_is_bad(tmp_path):
    bench = Bench().cycle(10, "write", 5)
    bench.pulse("q0", -1, 30, VDD)
    assert figures(tmp_path, bench)["seg_bad_writes"] == 1


def test_q_high_and_still_in_a_write_is_good(tmp_path):
    bench = Bench().cycle(10, "write", 5)
    bench.pulse("q3", -1, 200, VDD)
    assert figures(tmp_path, bench)["seg_bad_writes"] == 0


# ---------------------------------------------------------------- DR2

def test_unaddressed_glitch(tmp_path):
    bench = Bench().cycle(10, "read", 5)
    bench.pulse("wl9_3", 14, 16, 0.150)
    fig = figures(tmp_path, bench)
    assert fig["seg_unaddressed_max_mv"] == pytest.approx(150.0, abs=1e-3)
    assert fig["seg_unaddressed_worst_share"] == pytest.approx(0.125, abs=1e-5)
    assert fig["seg_bad_reads"] == 0


@pytest.mark.parametrize("first, second", [(0.150, 0.100), (0.100, 0.150)])
def test_unaddressed_worst_in_either_order(tmp_path, first, second):
    bench = Bench().cycle(10, "read", 5).cycle(110, "write", 6)
    bench.pulse("wl9_3", 14, 16, first)
    bench.pulse("wl0_0", 114, 116, second)
    fig = figures(tmp_path, bench)
    assert fig["seg_unaddressed_max_mv"] == pytest.approx(150.0, abs=1e-3)
    assert fig["seg_unaddressed_worst_share"] == pytest.approx(0.125, abs=1e-5)
    assert fig["seg_cycles"] == 2


@pytest.mark.parametrize("order", ["normal first", "coupling first"])
@pytest.mark.parametrize("in_vddn, in_vdd, mv, share", [
    (0.200, 0.150, 200.0, 0.2 / VDDN),   # highest voltage at 1.8 V
    (0.150, 0.200, 200.0, 0.2 / VDD),    # highest voltage at 1.2 V
])
def test_worst_share_over_its_own_rail(tmp_path, order, in_vddn, in_vdd, mv,
                                       share):
    bench = Bench()
    normal, coupling = (10, 210) if order == "normal first" else (210, 10)
    bench.cycle(normal, "read", 5, rail="vddn")
    bench.cycle(coupling, "read", 13, cl=1, rail="vdd")
    bench.lines.sort(key=lambda line: float(line.split()[0]))
    bench.pulse("wl9_3", normal + 14, normal + 16, in_vddn)
    bench.pulse("wl9_3", coupling + 14, coupling + 16, in_vdd)
    fig = figures(tmp_path, bench, vddn=VDDN)
    assert fig["seg_cycles"] == 2 and fig["seg_bad_reads"] == 0
    assert fig["seg_unaddressed_max_mv"] == pytest.approx(mv, abs=1e-3)
    assert fig["seg_unaddressed_worst_share"] == pytest.approx(share, abs=1e-5)


def test_levels_follow_the_cycles_rail(tmp_path):
    """A 0.8 V pulse rises through 0.6 V but not through 0.9 V."""
    bench = Bench().cycle(10, "read", 5, rail="vddn", segs=[])
    bench.pulse("wl1_1", 13, 30, 0.8)
    fig = figures(tmp_path, bench, vddn=VDDN)
    assert fig["seg_bad_reads"] == 1


def test_idle_cycle_addresses_nothing(tmp_path):
    bench = Bench().cycle(10, "idle", 5).cycle(110, "read", 5)
    bench.pulse("wl1_1", 13, 20, 0.4)
    fig = figures(tmp_path, bench)
    assert (fig["seg_cycles"], fig["seg_reads"], fig["seg_writes"]) == (2, 1, 0)
    assert fig["seg_unaddressed_max_mv"] == pytest.approx(400.0, abs=1e-3)


def test_pulse_belongs_to_the_cycle_it_lies_in(tmp_path):
    """The second read's segment rises before that read's CLK rise: it is
    unaddressed in the first cycle and does not rise in the second."""
    bench = Bench().cycle(10, "read", 5).cycle(110, "read", 6, segs=[])
    bench.pulse("wl1_2", 100, 130, VDD)
    fig = figures(tmp_path, bench)
    assert fig["seg_bad_reads"] == 1
    assert fig["seg_unaddressed_max_mv"] == pytest.approx(1200.0, abs=1e-3)


# ---------------------------------------------------------------- DR3

def test_preb_changing_on_a_half_high_segment(tmp_path):
    """WL[1][1] falls 1.2 -> 0 V over 30..31 ns; PREB falls 30.4..30.6 ns,
    crossing 0.6 V at 30.5 ns, between samples where the segment is 0.72 V
    and 0.48 V: interpolated, the segment is at 0.6 V."""
    bench = Bench().cycle(10, "read", 5, segs=[])
    bench.pulse("wl1_1", 13, 30, VDD, down=1.0)
    bench.pulses["preb"].clear()
    bench.pulse("preb", 11, 30.4, VDD)
    fig = figures(tmp_path, bench)
    assert fig["seg_select_worst_mv"] == pytest.approx(600.0, abs=1e-3)
    assert fig["seg_bad_reads"] == 0


def test_csel_rising_on_a_segment(tmp_path):
    """A CSEL rising 30.7..30.9 ns (0.6 V at 30.8 ns) while the segment of
    the test above is at 1.2 * 0.2 = 0.24 V."""
    bench = Bench().cycle(10, "read", 5, segs=[])
    bench.pulse("wl1_1", 13, 30, VDD, down=1.0)
    bench.pulse("csel3", 30.7, 60, VDD)
    fig = figures(tmp_path, bench)
    assert fig["seg_select_worst_mv"] == pytest.approx(240.0, abs=1e-3)


@pytest.mark.parametrize("preb_first", [True, False])
def test_select_worst_in_either_order(tmp_path, preb_first):
    bench = Bench()
    a, b = (10, 110) if preb_first else (110, 10)
    bench.cycle(10, "read", 5, segs=[]).cycle(110, "read", 5, segs=[])
    for rise in (10, 110):
        bench.pulse("wl1_1", rise + 3, rise + 20, VDD, down=1.0)
    bench.pulses["preb"] = [p for p in bench.pulses["preb"] if p[0] != a + 1]
    bench.pulse("preb", a + 1, a + 20.4, VDD)          # at 0.6 V
    bench.pulse("csel3", b + 20.7, b + 60, VDD)        # at 0.24 V
    fig = figures(tmp_path, bench)
    assert fig["seg_select_worst_mv"] == pytest.approx(600.0, abs=1e-3)


def test_no_select_change_fails(tmp_path):
    fails(tmp_path, Bench().cycle(10, "idle").cycle(110, "idle"),
          words=["select"])


# ---------------------------------------------------------------- cycles

def test_cycles_wholly_inside_the_waves(tmp_path):
    """Lines at 10, 110, 210 ns and waves to 210 ns: the third line's rise is
    not in the waves, so the cycle from 110 ns, which runs up to it, is not
    judged."""
    bench = Bench().cycle(10, "read", 5).cycle(110, "write", 5)
    access = bench.lines + ["210.000 vdd 0 1 0 5 0"]
    fig = figures(tmp_path, bench, access=access)
    assert (fig["seg_cycles"], fig["seg_reads"], fig["seg_writes"]) == (1, 1, 0)


def test_cycle_before_the_waves_is_not_judged(tmp_path):
    """A line at -90 ns: its rise lies before the waves begin at 0 ns."""
    bench = Bench().cycle(10, "read", 5).cycle(110, "write", 5)
    access = ["-90.000 vdd 0 1 1 5 0"] + bench.lines
    fig = figures(tmp_path, bench, access=access)
    assert (fig["seg_cycles"], fig["seg_reads"], fig["seg_writes"]) == (2, 1, 1)


def test_last_cycle_runs_to_the_end(tmp_path):
    fig = figures(tmp_path, Bench().cycle(10, "read", 5).cycle(110, "write", 5))
    assert (fig["seg_cycles"], fig["seg_reads"], fig["seg_writes"]) == (2, 1, 1)


@pytest.mark.parametrize("shift", [-0.3, 0.1, 0.4])
def test_access_rise_locates_the_clock_rise(tmp_path, shift):
    """rise_ns near the CLK edge, before or after its 50% point."""
    bench = Bench().cycle(10, "read", 5).cycle(110, "write", 6)
    access = [f"{float(line.split()[0]) + shift:.3f} " + line.split(" ", 1)[1]
              for line in bench.lines]
    fig = figures(tmp_path, bench, access=access)
    assert (fig["seg_cycles"], fig["seg_bad_reads"], fig["seg_bad_writes"]) \
        == (2, 0, 0)


def test_extra_clock_rise_fails(tmp_path):
    bench = Bench().cycle(10, "read", 5)
    bench.pulse("clk", 80, 90, VDD)
    fails(tmp_path, bench, words=["CLK rises 2 times"])


def test_missing_clock_rise_fails(tmp_path):
    bench = Bench().cycle(10, "read", 5).cycle(110, "read", 5)
    bench.cycle(210, "read", 5)
    bench.pulses["clk"] = [p for p in bench.pulses["clk"] if p[0] != 110]
    fails(tmp_path, bench, words=["does not rise", "line 3"])


def test_no_cycle_judged_fails(tmp_path):
    """The first cycle runs to a rise at 500 ns, after the waves' end."""
    bench = Bench().cycle(10, "read", 5)
    fails(tmp_path, bench, access=bench.lines + ["500.000 vdd 0 1 0 5 0"],
          words=["no cycle"])


def test_clock_rise_without_a_line_fails(tmp_path):
    bench = Bench().cycle(10, "read", 5).cycle(110, "read", 5)
    bench.cycle(210, "read", 5)
    fails(tmp_path, bench, access=bench.lines[1:], words=["outside"])
    fails(tmp_path, bench, access=bench.lines[:2], words=["outside"])


def test_lone_line_owns_all_time(tmp_path):
    """A lone line owns all time; the waves before its rise_ns are judged."""
    bench = Bench().cycle(10, "read", 5)
    fig = figures(tmp_path, bench, access=["50.000 vdd 0 1 0 5 0"])
    assert fig["seg_cycles"] == 1


@pytest.mark.parametrize("cl, cycles, reads, writes, bad_reads, bad_writes, mv", [
    (None, 4, 2, 2, 1, 1, 300.0),
    (0, 2, 1, 1, 1, 0, 300.0),        # the normal-mode read lacks SAE
    (1, 2, 1, 1, 0, 1, 100.0),        # the coupling-mode write fires SAE
])
def test_cl_judges_one_mode(tmp_path, cl, cycles, reads, writes, bad_reads,
                            bad_writes, mv):
    """Normal mode at vddn, then coupling mode at vdd: a bad read and an
    unaddressed 0.3 V glitch in the first, a bad write and a 0.1 V glitch
    in the second. --cl counts the cycles of one mode alone, every CLK rise
    still found from every line."""
    bench = Bench().cycle(10, "write", 5, rail="vddn")
    bench.cycle(110, "read", 5, rail="vddn", sae=False)
    bench.cycle(210, "write", 13, cl=1, sae=True).cycle(310, "read", 13, cl=1)
    bench.pulse("wl9_3", 124, 126, 0.3)
    bench.pulse("wl9_3", 324, 326, 0.1)
    options = () if cl is None else ("--cl", str(cl))
    fig = figures(tmp_path, bench, *options, vddn=VDDN)
    assert (fig["seg_cycles"], fig["seg_reads"], fig["seg_writes"]) == (cycles, reads, writes)
    assert (fig["seg_bad_reads"], fig["seg_bad_writes"]) == (bad_reads, bad_writes)
    assert fig["seg_unaddressed_max_mv"] == pytest.approx(mv, abs=1e-3)


def test_cl_with_no_cycle_of_that_mode_fails(tmp_path):
    bench = Bench().cycle(10, "read", 5).cycle(110, "write", 5)
    fails(tmp_path, bench, "--cl", "1", words=["no cycle with cl = 1"])


def test_prefix(tmp_path):
    fig = figures(tmp_path, Bench().cycle(10, "read", 5), "--prefix", "rw")
    assert set(fig) == {f"rw_{name}" for name, _ in seg.FIGURES}


def test_command_line(tmp_path):
    """The script run as a program, as the benches run it."""
    bench = Bench().cycle(10, "read", 5).cycle(110, "write", 13, cl=1)
    bench.pulse("wl9_3", 14, 16, 0.150)
    waves, acc = bench.write(tmp_path)
    code, fig, err = run_files(waves, acc, program=True)
    assert code == 0 and err == ""
    assert fig["seg_unaddressed_max_mv"] == pytest.approx(150.0, abs=1e-3)
    assert fig["seg_cycles"] == 2
    out = subprocess.run([sys.executable, str(SCRIPT), str(waves), str(acc),
                          "--vdd", "1.2"], cwd=ROOT, capture_output=True,
                         text=True, timeout=60).stdout.splitlines()
    assert out == ["seg_cycles = 2", "seg_reads = 1", "seg_writes = 1",
                   "seg_bad_reads = 0", "seg_bad_writes = 0",
                   "seg_unaddressed_max_mv = 150.000",
                   "seg_unaddressed_worst_share = 0.12500",
                   "seg_select_worst_mv = 0.000"]


# ---------------------------------------------------------------- errors

def test_missing_waves_fails(tmp_path):
    _, acc = Bench().cycle(10, "read", 5).write(tmp_path)
    code, fig, err = run_files(tmp_path / "none.txt", acc)
    assert code != 0 and fig == {} and err.startswith("error: cannot read")


def test_missing_access_fails(tmp_path):
    waves, _ = Bench().cycle(10, "read", 5).write(tmp_path)
    code, fig, err = run_files(waves, tmp_path / "none.txt")
    assert code != 0 and fig == {} and err.startswith("error: cannot read")


def test_missing_waves_fails_as_a_program(tmp_path):
    _, acc = Bench().cycle(10, "read", 5).write(tmp_path)
    code, fig, err = run_files(tmp_path / "none.txt", acc, program=True)
    assert code != 0 and fig == {} and err.startswith("error: cannot read")


@pytest.mark.parametrize("columns", [150, 10])
def test_wrong_column_count_fails(tmp_path, columns):
    fails(tmp_path, Bench().cycle(10, "read", 5), columns=columns,
          words=[f"{columns} columns, expected 152"])


def _set_field(row, column, text):
    """Replaces field `column` of data row `row` (file line row + 1)."""
    def edit(lines):
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " ".join(fields)
    return edit


def _set_times(row, text):
    """Sets every time column of data row `row`."""
    def edit(lines):
        fields = lines[row].split()
        lines[row] = " ".join(text if k % 2 == 0 else field
                              for k, field in enumerate(fields))
    return edit


def _append(row, text):
    def edit(lines):
        lines[row] += text
    return edit


@pytest.mark.parametrize("edit, word", [
    (_set_field(5, 3, "x"), ":6: not a number: 'x'"),
    (_set_field(5, 3, "nan"), ":6: not a number: 'nan'"),
    (_set_field(5, 3, "1e999"), ":6: '1e999' overflows"),
    (_set_field(5, 3, "1.2.3"), ":6: not a number"),
    (_append(5, " 1.0"), ":6: 153 columns, expected 152"),
    (lambda lines: lines.insert(5, ""), ":6: blank line"),
    (_set_field(5, 0, "9.0e-8"), "column 3 (preb) is not the same time"),
    (_set_times(5, "9.0e-8"), "time runs backwards at data row 7"),
    (lambda lines: lines.clear(), "no data"),
    (lambda lines: lines.__delitem__(slice(1, None)), "at least 2"),
])
def test_garbled_waves_fail(tmp_path, edit, word):
    waves, acc = Bench().cycle(10, "read", 5).write(tmp_path)
    lines = waves.read_text().splitlines()
    edit(lines)
    waves.write_text("\n".join(lines) + "\n")
    code, fig, err = run_files(waves, acc)
    assert code != 0 and fig == {}
    assert err.startswith("error: ") and word in err, err


@pytest.mark.parametrize("line, word", [
    ("10.000 vdd 0 1 0 5", "6 fields"),
    ("10.000 vdd 0 1 0 5 0 0", "8 fields"),
    ("ten vdd 0 1 0 5 0", "not a number"),
    ("10.000 vpp 0 1 0 5 0", "rail 'vpp'"),
    ("10.000 VDD 0 1 0 5 0", "rail 'VDD'"),
    ("10.000 vdd 2 1 0 5 0", "cl must be"),
    ("10.000 vdd 0 x 0 5 0", "ce must be"),
    ("10.000 vdd 0 1 -1 5 0", "we must be"),
    ("10.000 vdd 0 1 0 64 0", "addr must be"),
    ("10.000 vdd 0 1 0 5.0 0", "addr must be"),
    ("10.000 vdd 0 1 0 5 16", "data must be"),
    ("10.000 vddn 0 1 0 5 0", "not given on the command line"),
])
def test_bad_access_line_fails(tmp_path, line, word):
    err = fails(tmp_path, Bench().cycle(10, "read", 5), access=[line])
    assert word in err and ":2:" in err, err


@pytest.mark.parametrize("second", ["10.000", "5.000"])
def test_access_rises_not_increasing_fail(tmp_path, second):
    bench = Bench().cycle(10, "read", 5).cycle(110, "read", 5)
    err = fails(tmp_path, bench,
                access=[bench.lines[0], f"{second} vdd 0 1 0 5 0"])
    assert "does not come after" in err


def test_empty_access_fails(tmp_path):
    fails(tmp_path, Bench().cycle(10, "read", 5), access=["# nothing"],
          words=["no cycle"])


@pytest.mark.parametrize("options", [
    ["--prefix", "Bad-Name"], ["--vddn", "0"], ["--vdd", "-1.2"],
    ["--vdd", "x"], ["--bogus"], ["--cl", "2"], ["--cl", "x"]])
def test_bad_options_fail(tmp_path, options):
    fails(tmp_path, Bench().cycle(10, "read", 5), *options)


def test_missing_vdd_fails(tmp_path):
    waves, acc = Bench().cycle(10, "read", 5).write(tmp_path)
    code, fig, err = call([str(waves), str(acc)])
    assert code != 0 and fig == {} and err.startswith("error: ")
