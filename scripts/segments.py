#!/usr/bin/env python3
"""Wordline segments, SAE, PREB and column select of the Eggtwin macro, cycle
by cycle, from one transient of many accesses.

    python3 scripts/segments.py WAVES ACCESS --vdd V [--vddn V] [--cl 0|1]
                                [--prefix NAME]

WAVES is an ngspice ``wrdata`` file, whitespace-separated, no header, every
vector beside its own time scale (152 columns: time and value of each of 76
vectors, time in seconds, voltages in volts), written as

    wrdata FILE v(clk) v(preb) v(sae) v(wen) v(csel0) v(csel1) v(csel2)
                v(csel3) v(q0) v(q1) v(q2) v(q3) v(wl0_0) v(wl0_1) v(wl0_2)
                v(wl0_3) v(wl1_0) ... v(wl15_3)

(the 64 segments WL[r][c] row by row, word group c within a row). All time
columns must be equal.

ACCESS has one clock cycle a line, in time order, '#' starting a comment:

    rise_ns rail cl ce we addr data

rail is the name ``vdd`` or ``vddn`` (its voltage comes from the option of
that name); cl, ce, we are 0 or 1; addr is 0..63 and data 0..15.

What a cycle addresses (Eggtwin architecture, section "Array organisation"):
normal mode (cl = 0) row r = addr >> 2, word group c = addr & 3, a read or a
write raises segment (r, c); coupling mode (cl = 1) pair p = addr >> 3,
c = addr & 3, a read raises (2p, c) only, a write raises (2p, c) and
(2p + 1, c); a cycle with ce = 0 raises none.

Cycles. Every level below is 50% of the cycle's rail. A cycle's rise is the
upward crossing of CLK through that level (interpolated between samples);
the cycle runs from its rise to the next line's rise (the last cycle to the
end of the waves): a crossing at the next rise belongs to the next cycle,
one at the end of the waves to the last cycle. rise_ns tells which CLK rise
is the line's: each line owns the stretch of time nearer its rise_ns than
any other line's, the first and the last line reaching as far on their open
side as on the other (a lone line owns all time). CLK must rise through the
line's level at most once in its stretch, and not at all outside every
stretch; a line whose stretch lies wholly inside the waves must hold a rise,
and one whose stretch reaches outside the waves and holds none has no rise.
Only cycles that lie wholly inside the waves are judged: those with a rise
of their own and, but for the last line, a rise of the next line. With --cl
0 (or 1) only the judged cycles of that mode count in the figures (normal
mode, or coupling mode), so that a bench of both modes gives each mode's
figures; every line still takes part in finding the CLK rises. A mode
change (the rail moves) happens with the clock stopped low, so it lies in
the tail of the cycle before it and every cycle has one rail.

Figures (Design review of the plan, findings DR2, DR3 and DR4):

* NAME_unaddressed_max_mv: the highest voltage that a segment which its cycle
  does not address reaches in the cycle (samples inside the window and the
  values interpolated at its ends), over all judged cycles;
  NAME_unaddressed_worst_share is that voltage over the rail of its cycle
  (when the highest voltage is reached in cycles of different rails, the
  larger share). DR2 asks for a share below 0.1.
* NAME_select_worst_mv: the highest voltage of any segment at the instants,
  interpolated in time, when PREB or any CSEL crosses its level (either
  direction) inside a judged cycle (DR3).
* NAME_bad_reads: read cycles (ce = 1, we = 0) in which an addressed segment
  does not rise through its level exactly once, or SAE does not rise through
  it exactly once (DR4).
* NAME_bad_writes: write cycles (ce = 1, we = 1) in which an addressed
  segment does not rise through its level exactly once, or SAE rises through
  it or is already at or above it at the cycle's rise, or any Q bit crosses
  it in either direction (DR4: no SAE in a write, Q unchanged).
* NAME_cycles, NAME_reads, NAME_writes: cycles judged, and of them the reads
  and the writes.

A value exactly at the level counts as above it. Millivolts are printed as
plain decimals, the share as a fraction, counts as integers; the prefix is
``seg`` unless --prefix is given. Bad cycles are results (exit 0).

It is an error (one line ``error: ...`` on stderr, exit non-zero, no figure)
when a file is missing or unreadable; when WAVES has a line of another column
count, a field that is not a number, a blank line inside the data, time
columns that differ, or time that runs backwards; when an ACCESS line does
not parse, names a rail not given on the command line, or does not rise
after the line before it; when CLK rises more than once in a line's stretch,
not at all in a stretch wholly inside the waves, or outside every stretch;
when no cycle is judged (of the mode that --cl names); and when PREB and CSEL cross no level in the judged
cycles (the select check cannot be made).
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402  (the shared reader beside this script)

ROWS = 16
GROUPS = 4
BITS = 4
CONTROL = ("clk", "preb", "sae", "wen", *(f"csel{c}" for c in range(GROUPS)),
           *(f"q{b}" for b in range(BITS)))
SEGMENTS = tuple(f"wl{r}_{c}" for r in range(ROWS) for c in range(GROUPS))
VECTORS = CONTROL + SEGMENTS
COLUMNS = 2 * len(VECTORS)
#: Column of each vector's value in the data (time is the column before).
VALUE = {name: 2 * k + 1 for k, name in enumerate(VECTORS)}
SELECTS = ("preb", *(f"csel{c}" for c in range(GROUPS)))
QBITS = tuple(f"q{b}" for b in range(BITS))
#: Every level (CLK rise, segment and SAE pulses, select and Q crossings), as
#: a fraction of the cycle's rail.
LEVEL_FRAC = 0.5
ADDRESSES = 64
WORDS = 16
RAILS = ("vdd", "vddn")

_NAME_RE = re.compile(r"[a-z][a-z0-9_]*")
_BIT_RE = re.compile(r"[01]")
_UINT_RE = re.compile(r"\d+")


class SegmentError(ValueError):
    """The input cannot be judged."""


class Cycle:
    """One line of ACCESS."""

    __slots__ = ("lineno", "rise", "rail_name", "rail", "cl", "ce", "we",
                 "addr", "data")

    def __init__(self, lineno, rise, rail_name, rail, cl, ce, we, addr, data):
        self.lineno = lineno        # line of ACCESS
        self.rise = rise            # rise_ns, in seconds
        self.rail_name = rail_name
        self.rail = rail            # V
        self.cl, self.ce, self.we = cl, ce, we
        self.addr, self.data = addr, data

    @property
    def kind(self):
        """'read', 'write' or 'idle'."""
        if not self.ce:
            return "idle"
        return "write" if self.we else "read"

    def addressed(self):
        """Names of the segments that the cycle raises."""
        if not self.ce:
            return ()
        group = self.addr & 3
        if not self.cl:
            return (f"wl{self.addr >> 2}_{group}",)
        pair = self.addr >> 3
        if self.we:
            return (f"wl{2 * pair}_{group}", f"wl{2 * pair + 1}_{group}")
        return (f"wl{2 * pair}_{group}",)


def read_wrdata(path, ncols=COLUMNS):
    """The wave file, COLUMNS columns (see wrdata.read_wrdata)."""
    try:
        return wrdata.read_wrdata(path, ncols)
    except wrdata.WrdataError as exc:
        raise SegmentError(str(exc)) from None


def read_access(path, rails):
    """The cycles of an ACCESS file; rails maps rail names to volts."""
    try:
        lines = wrdata.read_lines(path)
    except wrdata.WrdataError as exc:
        raise SegmentError(str(exc)) from None
    cycles = []
    form = "'rise_ns rail cl ce we addr data'"
    for lineno, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{lineno}"
        if len(fields) != 7:
            raise SegmentError(f"{where}: {len(fields)} fields, expected {form}")
        rise, rail_name, cl, ce, we, addr, data = fields
        if not wrdata.NUMBER.fullmatch(rise):
            raise SegmentError(f"{where}: rise_ns {rise!r} is not a number")
        rise_ns = float(rise)
        if not math.isfinite(rise_ns):
            raise SegmentError(f"{where}: rise_ns {rise!r} overflows a double")
        if rail_name not in RAILS:
            raise SegmentError(f"{where}: rail {rail_name!r} is neither "
                               + " nor ".join(RAILS))
        if rail_name not in rails:
            raise SegmentError(f"{where}: rail {rail_name} is not given on the "
                               f"command line (--{rail_name})")
        for name, text in (("cl", cl), ("ce", ce), ("we", we)):
            if not _BIT_RE.fullmatch(text):
                raise SegmentError(f"{where}: {name} must be 0 or 1, "
                                   f"not {text!r}")
        for name, text, count in (("addr", addr, ADDRESSES),
                                  ("data", data, WORDS)):
            if not (_UINT_RE.fullmatch(text) and int(text) < count):
                raise SegmentError(f"{where}: {name} must be a whole number "
                                   f"0..{count - 1}, not {text!r}")
        if cycles and not rise_ns * 1e-9 > cycles[-1].rise:
            raise SegmentError(f"{where}: rise {rise_ns:g} ns does not come "
                               f"after the rise of line {cycles[-1].lineno} "
                               f"({cycles[-1].rise * 1e9:g} ns)")
        cycles.append(Cycle(lineno, rise_ns * 1e-9, rail_name, rails[rail_name],
                            int(cl), int(ce), int(we), int(addr), int(data)))
    if not cycles:
        raise SegmentError(f"{path}: no cycle")
    return cycles


def crossing_times(t, v, level, rising):
    """Times, in order, at which v crosses level upward (from below to at or
    above) or downward (from at or above to below), interpolated."""
    below = v < level
    if rising:
        idx = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        idx = np.flatnonzero(~below[:-1] & below[1:])
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)          # v1 != v0 at every crossing
    return t[idx] + frac * (t[idx + 1] - t[idx])


class Waves:
    """The 76 vectors on one time scale, with crossings cached by level."""

    def __init__(self, t, values):
        self.t = t
        self.values = values                 # name -> array over t
        self.segs = np.column_stack([values[name] for name in SEGMENTS])
        self._cache = {}

    @classmethod
    def from_data(cls, data, path="waves"):
        if data.shape[0] < 2:
            raise SegmentError(f"{path}: {data.shape[0]} sample, at least 2 "
                               "needed")
        t = data[:, 0]
        for col in range(2, data.shape[1], 2):
            if not np.array_equal(data[:, col], t):
                raise SegmentError(f"{path}: column {col + 1} "
                                   f"({VECTORS[col // 2]}) is not the same "
                                   "time scale as column 1")
        back = np.flatnonzero(np.diff(t) < 0)
        if back.size:
            k = int(back[0])
            raise SegmentError(f"{path}: time runs backwards at data row "
                               f"{k + 2} ({t[k]:.6g} s, then {t[k + 1]:.6g} s)")
        if not t[-1] > t[0]:
            raise SegmentError(f"{path}: time does not advance")
        return cls(t, {name: data[:, VALUE[name]] for name in VECTORS})

    @property
    def start(self):
        return float(self.t[0])

    @property
    def end(self):
        return float(self.t[-1])

    def crossings(self, name, level, rising):
        key = (name, level, rising)
        if key not in self._cache:
            self._cache[key] = crossing_times(self.t, self.values[name], level,
                                              rising)
        return self._cache[key]

    def between(self, name, level, rising, t0, t1, closed):
        """Crossing times of name in [t0, t1) ([t0, t1] when closed)."""
        times = self.crossings(name, level, rising)
        lo = np.searchsorted(times, t0, side="left")
        hi = np.searchsorted(times, t1, side="right" if closed else "left")
        return times[lo:hi]

    def at(self, x):
        """(k, frac): x lies frac of the way from sample k to sample k + 1."""
        t = self.t
        k = int(np.searchsorted(t, x, side="right")) - 1
        k = min(max(k, 0), t.size - 2)
        dt = t[k + 1] - t[k]
        frac = (x - t[k]) / dt if dt > 0 else 1.0
        return k, min(max(frac, 0.0), 1.0)

    def value(self, name, x):
        k, frac = self.at(x)
        v = self.values[name]
        return float(v[k] + frac * (v[k + 1] - v[k]))

    def segs_at(self, x):
        """Every segment's voltage at time x, interpolated."""
        k, frac = self.at(x)
        return self.segs[k] + frac * (self.segs[k + 1] - self.segs[k])

    def segs_peak(self, t0, t1):
        """Each segment's highest voltage over [t0, t1]."""
        t = self.t
        inside = slice(int(np.searchsorted(t, t0, side="right")),
                       int(np.searchsorted(t, t1, side="left")))
        peak = np.maximum(self.segs_at(t0), self.segs_at(t1))
        if inside.stop > inside.start:
            peak = np.maximum(peak, self.segs[inside].max(axis=0))
        return peak


def clock_rises(waves, cycles):
    """The CLK rise of each line (seconds), None where the waves hold none."""
    rises = []
    last = len(cycles) - 1
    nominal = [cyc.rise for cyc in cycles]
    for i, cyc in enumerate(cycles):
        lo, hi = stretch(nominal, i)
        level = LEVEL_FRAC * cyc.rail
        times = waves.crossings("clk", level, True)
        found = times[(times >= lo) & (times < hi)]
        where = (f"ACCESS line {cyc.lineno} (rise {cyc.rise * 1e9:g} ns, "
                 f"{cyc.rail_name} {cyc.rail:g} V)")
        if found.size > 1:
            listed = ", ".join(f"{x * 1e9:.4g}" for x in found[:4])
            raise SegmentError(f"CLK rises {found.size} times through "
                               f"{level:g} V near {where}: at {listed} ns; "
                               "every CLK rise needs its own ACCESS line")
        if found.size == 1:
            rises.append(float(found[0]))
        elif waves.start <= lo and hi <= waves.end:
            raise SegmentError(f"CLK does not rise through {level:g} V near "
                               f"{where}")
        else:
            rises.append(None)
    if last > 0:
        for cyc, outside in ((cycles[0], lambda x: x < stretch(nominal, 0)[0]),
                             (cycles[-1],
                              lambda x: x >= stretch(nominal, last)[1])):
            times = waves.crossings("clk", LEVEL_FRAC * cyc.rail, True)
            stray = [x for x in times if outside(x)]
            if stray:
                raise SegmentError(f"CLK rises at {stray[0] * 1e9:.4g} ns, "
                                   "outside the stretch of every ACCESS line "
                                   f"({nominal[0] * 1e9:g} to "
                                   f"{nominal[-1] * 1e9:g} ns): every CLK "
                                   "rise needs its own ACCESS line")
    return rises


def stretch(rise, i):
    """[lo, hi) of line i: the time nearer its rise than any other line's;
    the first and the last line reach as far on their open side as on the
    other; a lone line owns all time."""
    last = len(rise) - 1
    if last == 0:
        return -math.inf, math.inf
    lo = (rise[i - 1] + rise[i]) / 2 if i > 0 else (3 * rise[0] - rise[1]) / 2
    hi = ((rise[i] + rise[i + 1]) / 2 if i < last
          else (3 * rise[last] - rise[last - 1]) / 2)
    return lo, hi


def judge(waves, cycles, cl=None):
    """Figures of the judged cycles, as a dict; see the module's text. cl 0
    or 1 judges the cycles of that mode alone."""
    rises = clock_rises(waves, cycles)
    last = len(cycles) - 1
    fig = {"cycles": 0, "reads": 0, "writes": 0, "bad_reads": 0,
           "bad_writes": 0}
    worst_v, worst_share = -math.inf, None
    select_v = -math.inf
    for i, cyc in enumerate(cycles):
        t0 = rises[i]
        if t0 is None:
            continue
        if i < last:
            t1, closed = rises[i + 1], False
            if t1 is None:
                continue            # the cycle runs past the end of the waves
        else:
            t1, closed = waves.end, True
        if cl is not None and cyc.cl != cl:
            continue
        level = LEVEL_FRAC * cyc.rail
        fig["cycles"] += 1

        # DR2: no unaddressed segment rises.
        addressed = cyc.addressed()
        peak = waves.segs_peak(t0, t1)
        mask = np.ones(len(SEGMENTS), dtype=bool)
        for name in addressed:
            mask[SEGMENTS.index(name)] = False
        v = float(peak[mask].max())
        share = v / cyc.rail
        if v > worst_v or (v == worst_v and share > worst_share):
            worst_v, worst_share = v, share

        # DR3: PREB and column select move only with every segment low.
        for name in SELECTS:
            for rising in (True, False):
                for x in waves.between(name, level, rising, t0, t1, closed):
                    select_v = max(select_v, float(waves.segs_at(x).max()))

        # DR4: one segment pulse and one SAE pulse a read; no SAE and no Q
        # change in a write.
        def rises_of(name):
            return waves.between(name, level, True, t0, t1, closed).size

        if cyc.kind == "read":
            fig["reads"] += 1
            bad = any(rises_of(name) != 1 for name in addressed)
            bad = bad or rises_of("sae") != 1
            fig["bad_reads"] += bad
        elif cyc.kind == "write":
            fig["writes"] += 1
            bad = any(rises_of(name) != 1 for name in addressed)
            bad = bad or rises_of("sae") > 0 or waves.value("sae", t0) >= level
            bad = bad or any(waves.between(q, level, rising, t0, t1, closed).size
                             for q in QBITS for rising in (True, False))
            fig["bad_writes"] += bad
    if not fig["cycles"]:
        mode = "" if cl is None else f" with cl = {cl}"
        raise SegmentError(f"no cycle{mode} lies wholly inside the waves "
                           f"({waves.start * 1e9:g} to {waves.end * 1e9:g} ns)")
    if select_v == -math.inf:
        raise SegmentError("neither PREB nor any CSEL crosses 50% of the rail "
                           "in the judged cycles: the select check cannot be "
                           "made")
    fig["unaddressed_max_mv"] = worst_v * 1e3
    fig["unaddressed_worst_share"] = worst_share
    fig["select_worst_mv"] = select_v * 1e3
    return fig


def judge_files(waves_path, access_path, rails, cl=None):
    """Figures from a WAVES and an ACCESS file; see judge()."""
    for name, volts in rails.items():
        if not (math.isfinite(volts) and volts > 0.0):
            raise SegmentError(f"--{name} must be a positive voltage, "
                               f"not {volts}")
    waves = Waves.from_data(read_wrdata(waves_path), waves_path)
    cycles = read_access(access_path, rails)
    return judge(waves, cycles, cl)


#: Printed figures, in order, with their format.
FIGURES = (("cycles", "d"), ("reads", "d"), ("writes", "d"),
           ("bad_reads", "d"), ("bad_writes", "d"),
           ("unaddressed_max_mv", ".3f"), ("unaddressed_worst_share", ".5f"),
           ("select_worst_mv", ".3f"))


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SegmentError(message)


def main(argv=None):
    parser = _Parser(
        prog="segments.py",
        description="Wordline segments, SAE, PREB and column select of the "
                    "Eggtwin macro, cycle by cycle, from an ngspice wrdata "
                    "file and the list of its clock cycles.")
    parser.add_argument("waves", help="wrdata file of the 76 vectors")
    parser.add_argument("access", help="clock cycles, one a line: "
                                       "rise_ns rail cl ce we addr data")
    parser.add_argument("--vdd", type=float, required=True,
                        help="voltage of rail vdd, V")
    parser.add_argument("--vddn", type=float, default=None,
                        help="voltage of rail vddn, V")
    parser.add_argument("--cl", type=int, choices=(0, 1), default=None,
                        help="judge only the cycles of this mode (0 normal, "
                             "1 coupling)")
    parser.add_argument("--prefix", default="seg",
                        help="figure names begin NAME_ (default seg)")
    try:
        args = parser.parse_args(argv)
        if not _NAME_RE.fullmatch(args.prefix):
            raise SegmentError(f"bad figure name prefix {args.prefix!r}")
        rails = {"vdd": args.vdd}
        if args.vddn is not None:
            rails["vddn"] = args.vddn
        fig = judge_files(args.waves, args.access, rails, args.cl)
        lines = []
        for name, form in FIGURES:
            value = fig[name]
            if form != "d" and not math.isfinite(value):
                raise SegmentError(f"{name} is not finite")
            lines.append(f"{args.prefix}_{name} = {value:{form}}")
    except SegmentError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
