#!/usr/bin/env python3
"""Read access time of the Eggtwin macro, clock edge to valid output.

Input is an ngspice ``wrdata`` file of a transient, written as

    wrdata FILE v(clk) v(q0) v(q1) v(q2) v(q3)

wrdata writes every vector beside its own time scale, so the file has exactly
ten whitespace-separated numeric columns and no header:
t, CLK, t, Q0, t, Q1, t, Q2, t, Q3 (time in seconds, voltages in volts).

Measurement:

* The timing edge is the Nth rising crossing of CLK through vdd/2 (N counts
  from 1), its time interpolated between samples.
* The window runs from that edge to --window ns after it; by default to the
  next rising CLK edge, or to the end of the file when there is none.
* A bit expected at 1 is at its rail above 0.9 vdd; a bit expected at 0 is at
  its rail below 0.1 vdd.
* read_ok is 1 when every bit is at its expected rail at the end of the
  window, else 0.
* A bit settles at the last moment in the window when it enters its rail band
  (interpolated); a glitch that leaves the band and comes back moves the
  settling time to the re-entry. A bit already at its rail at the edge that
  stays there all window has no settling time and does not take part.
* The access time is from the edge to the latest settling time of the bits.
* A read in which no bit moves (the outputs held the expected word at the
  edge and kept it) is not a good read: nothing shows that it took place, so
  read_ok is 0 (the benches read a word that differs from the one before).

Several reads: --edge and --expect may each be given more than once, paired
in order (the first --edge with the first --expect). Each read is timed as
above; t_access_ns is the longest of them (the worse read), read_ok is 1 only
when every read is good.

Data-line split at SAE (--split FILE): FILE is a wrdata file of the same
transient, written as

    wrdata FILE v(sae) v(dl0) v(dlb0) v(dl1) v(dlb1) v(dl2) v(dlb2) v(dl3) v(dlb3)

(eighteen columns: time and value of each). In each read's window, at the
first upward crossing of SAE through vdd/2 (interpolated), the split of slice
b is DL[b] - DLB[b] where bit b of the expected word is 1 and DLB[b] - DL[b]
where it is 0 (the data line of the side that the word reads is the lower
one); the read's split is the least over the four slices, and split_mv the
least over the reads, in mV. A read in whose window SAE does not rise has no
split, and then split_mv is not printed (its row has no value); a read whose
data lines lie on the wrong side gives a negative split.

Command line (run from the project root):

    python3 scripts/access.py FILE --vdd V --edge N --expect BITS
                              [--edge N --expect BITS ...] [--split FILE]
                              [--window NS] [--prefix NAME]

BITS is four characters 0 or 1, written Q3 Q2 Q1 Q0 from left to right (the
word as it reads, most significant bit first): --expect 1000 expects Q3 = 1
and Q2 = Q1 = Q0 = 0.

With one read it prints ``t_access_ns = ...`` and ``read_ok = 1`` when the
read is good, and only ``read_ok = 0`` when a bit is not at its expected rail
at the end of the window (a failed read is a result, and exits 0), then
``split_mv = ...`` with --split. With more than one read it first prints each
read's figures under the name of its edge (edgeN_t_access_ns, edgeN_read_ok,
edgeN_split_mv), then t_access_ns (only when every read is good), read_ok and
split_mv. With --prefix NAME every figure's name starts with NAME_.

It is an error (one line ``error: ...`` on stderr, exit non-zero, no figure)
when a file is missing or garbled, when CLK does not swing to vdd, when CLK
has fewer than N rising edges, when the window runs past the end of the file
(or of the split file), or when --edge and --expect are not given as many
times.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402  (the shared reader beside this script)

#: Data bits, and the columns of the file (time and value for CLK and each bit).
BITS = 4
COLUMNS = 2 + 2 * BITS
#: Columns of the split file: time and value of SAE and of DL, DLB of each slice.
SPLIT_COLUMNS = 2 + 4 * BITS
#: CLK level of the timing edge, as a fraction of vdd.
EDGE_FRAC = 0.5
#: A bit is at its rail within this fraction of vdd.
BAND_FRAC = 0.1
#: CLK must peak within this fraction of vdd (a wrong --vdd is caught here).
SWING_FRAC = 0.1
#: The window may end past the last sample by this fraction of a sample step.
END_SLACK = 1e-6

_NAME = re.compile(r"[a-z][a-z0-9_]*")


class AccessError(ValueError):
    """The input cannot give an access time."""


def read_wrdata(path, ncols):
    """An ngspice wrdata file of ncols columns (see wrdata.read_wrdata)."""
    try:
        return wrdata.read_wrdata(path, ncols)
    except wrdata.WrdataError as exc:
        raise AccessError(str(exc)) from None


def _crossing(t, v, i, level):
    """Time at which v crosses level between samples i and i + 1."""
    dv = v[i + 1] - v[i]
    frac = (level - v[i]) / dv if dv != 0.0 else 1.0
    return t[i] + frac * (t[i + 1] - t[i])


def rising_edges(t, v, level):
    """Times of the upward crossings of level (from below to at or above)."""
    idx = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    return np.array([_crossing(t, v, i, level) for i in idx])


def settle(t, v, t0, t1, high, vdd):
    """Settling of one bit in the window [t0, t1].

    Returns (at_rail, t_settle): at_rail tells whether the bit is at its
    expected rail at t1; t_settle is the time of its last entry into the rail
    band, or None when it is in the band all through the window.
    """
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    level = (1.0 - BAND_FRAC) * vdd if high else BAND_FRAC * vdd
    in_band = vw > level if high else vw < level
    if not in_band[-1]:
        return False, None
    out = np.flatnonzero(~in_band)
    if out.size == 0:
        return True, None
    return True, _crossing(tw, vw, int(out[-1]), level)


def access(t, clk, q, vdd, edge, expect, window_ns=None):
    """Access time of one read.

    t, clk: time (s) and CLK (V); q: the bits Q0..Q3 in that order, each an
    array over t; vdd: rail (V); edge: the 1-based rising CLK edge; expect:
    string of the expected bits written Q3..Q0; window_ns: length of the
    window after the edge, or None for up to the next rising edge.
    Returns (read_ok, t_access_s), t_access_s None when read_ok is False.
    Raises AccessError when the access cannot be measured.
    """
    t = np.asarray(t, dtype=float)
    clk = np.asarray(clk, dtype=float)
    q = [np.asarray(bit, dtype=float) for bit in q]
    if not (math.isfinite(vdd) and vdd > 0.0):
        raise AccessError(f"--vdd must be a positive voltage, not {vdd}")
    if not (isinstance(edge, int) and edge >= 1):
        raise AccessError(f"--edge must be a whole number from 1, not {edge}")
    if not re.fullmatch(f"[01]{{{len(q)}}}", expect or ""):
        raise AccessError(f"--expect must be {len(q)} characters 0 or 1 "
                          f"(Q{len(q) - 1} first), not {expect!r}")
    if window_ns is not None and not (math.isfinite(window_ns) and window_ns > 0):
        raise AccessError(f"--window must be a positive time in ns, "
                          f"not {window_ns}")
    if t.size < 2 or any(bit.shape != t.shape for bit in q) or clk.shape != t.shape:
        raise AccessError("too few samples, or columns of unequal length")
    if np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise AccessError("time does not increase")
    peak = float(np.max(clk))
    if abs(peak - vdd) > SWING_FRAC * vdd:
        raise AccessError(f"CLK peaks at {peak:.4g} V, not at --vdd "
                          f"{vdd:.4g} V")

    t0, t1 = window(t, clk, vdd, edge, window_ns)

    settled = []
    read_ok = True
    for bit, want in enumerate(reversed(expect)):      # expect is Q3..Q0
        at_rail, t_settle = settle(t, q[bit], t0, t1, want == "1", vdd)
        read_ok = read_ok and at_rail
        if t_settle is not None:
            settled.append(t_settle)
    if not read_ok:
        return False, None
    if not settled:
        # The outputs held the expected word before the edge: nothing shows
        # that this read took place, and it has no access time.
        return False, None
    return True, max(settled) - t0


def window(t, clk, vdd, edge, window_ns=None):
    """(t0, t1): the Nth rising CLK edge through vdd/2 and the end of its
    window (see access())."""
    edges = rising_edges(t, clk, EDGE_FRAC * vdd)
    if edges.size < edge:
        raise AccessError(f"CLK has {edges.size} rising edges, "
                          f"edge {edge} asked for")
    t0 = float(edges[edge - 1])
    if window_ns is None:
        t1 = float(edges[edge]) if edges.size > edge else float(t[-1])
    else:
        t1 = t0 + window_ns * 1e-9
        slack = END_SLACK * float(np.min(np.diff(t)[np.diff(t) > 0]))
        if t1 > t[-1] + slack:
            raise AccessError(f"the window ends at {t1 * 1e9:.4g} ns, after "
                              f"the file's end at {t[-1] * 1e9:.4g} ns")
        t1 = min(t1, float(t[-1]))
    if not t1 > t0:
        raise AccessError(f"edge {edge} at {t0 * 1e9:.4g} ns leaves no time "
                          "after it")
    return t0, t1


def split_at_sae(t, sae, dl, dlb, t0, t1, vdd, expect):
    """The least data-line split (V) of the slices at the first upward
    crossing of SAE through vdd/2 in [t0, t1], on the side that the expected
    word reads (DL - DLB for a 1, DLB - DL for a 0); None when SAE does not
    rise through vdd/2 in the window. dl and dlb list the slices 0..3; expect
    is written Q3..Q0."""
    t = np.asarray(t, dtype=float)
    sae = np.asarray(sae, dtype=float)
    slack = END_SLACK * float(np.min(np.diff(t)[np.diff(t) > 0]))
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise AccessError(f"the window {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns "
                          f"lies outside the split file ({t[0] * 1e9:.4g} to "
                          f"{t[-1] * 1e9:.4g} ns)")
    rises = [x for x in rising_edges(t, sae, EDGE_FRAC * vdd) if t0 <= x <= t1]
    if not rises:
        return None
    at = rises[0]
    splits = []
    for bit, want in enumerate(reversed(expect)):       # expect is Q3..Q0
        low, high = (dlb[bit], dl[bit]) if want == "1" else (dl[bit], dlb[bit])
        splits.append(float(np.interp(at, t, high) - np.interp(at, t, low)))
    return min(splits)


def read_split(path):
    """(t, sae, [dl0..dl3], [dlb0..dlb3]) from a split file."""
    data = read_wrdata(path, SPLIT_COLUMNS)
    t = data[:, 0]
    for col in range(2, SPLIT_COLUMNS, 2):
        if not np.array_equal(data[:, col], t):
            raise AccessError(f"{path}: column {col + 1} is not the same time "
                              "scale as column 1")
    if t.size < 2 or np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise AccessError(f"{path}: time does not increase")
    dl = [data[:, 3 + 4 * bit] for bit in range(BITS)]
    dlb = [data[:, 5 + 4 * bit] for bit in range(BITS)]
    return t, data[:, 1], dl, dlb


def reads_file(path, vdd, reads, window_ns=None, split_path=None):
    """Every read [(edge, expect)] of a wrdata file: a list of (read_ok,
    t_access_s, split_v), t_access_s None when the read is bad, split_v None
    without a split file or when SAE does not rise in the read's window."""
    data = read_wrdata(path, COLUMNS)
    t = data[:, 0]
    for col in range(2, COLUMNS, 2):
        if not np.array_equal(data[:, col], t):
            raise AccessError(f"{path}: column {col + 1} is not the same time "
                              "scale as column 1")
    q = [data[:, 3 + 2 * bit] for bit in range(BITS)]
    split = read_split(split_path) if split_path is not None else None
    out = []
    for edge, expect in reads:
        try:
            read_ok, t_access = access(t, data[:, 1], q, vdd, edge, expect,
                                       window_ns)
            split_v = None
            if split is not None:
                t0, t1 = window(t, data[:, 1], vdd, edge, window_ns)
                split_v = split_at_sae(*split, t0, t1, vdd, expect)
        except AccessError as exc:
            raise AccessError(f"{path}: {exc}") from None
        out.append((read_ok, t_access, split_v))
    return out


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise AccessError(message)


def main(argv=None):
    parser = _Parser(
        prog="access.py",
        description="Read access time, rising CLK edge to the last Q bit at "
                    "its rail, from an ngspice wrdata file of "
                    "v(clk) v(q0) v(q1) v(q2) v(q3).")
    parser.add_argument("file", help="wrdata file of the transient")
    parser.add_argument("--vdd", type=float, required=True, help="rail, V")
    parser.add_argument("--edge", type=int, required=True, action="append",
                        help="rising CLK edge to time from, counted from 1 "
                             "(once for each read)")
    parser.add_argument("--expect", required=True, action="append",
                        help="expected word, 4 characters 0/1, Q3 first "
                             "(once for each read)")
    parser.add_argument("--split", default=None, metavar="FILE",
                        help="wrdata file of v(sae) and each slice's v(dl) "
                             "v(dlb): the data-line split at SAE")
    parser.add_argument("--window", type=float, default=None, metavar="NS",
                        help="window after the edge, ns (default: up to the "
                             "next rising CLK edge or the end of the file)")
    parser.add_argument("--prefix", default=None,
                        help="every figure's name starts with NAME_")
    try:
        args = parser.parse_args(argv)
        if args.prefix is not None and not _NAME.fullmatch(args.prefix):
            raise AccessError(f"bad figure name prefix {args.prefix!r}")
        if len(args.edge) != len(args.expect):
            raise AccessError(f"{len(args.edge)} --edge for "
                              f"{len(args.expect)} --expect: give one of each "
                              "for every read")
        if len(set(args.edge)) != len(args.edge):
            raise AccessError("an edge is given twice")
        pre = f"{args.prefix}_" if args.prefix else ""
        reads = list(zip(args.edge, args.expect))
        results = reads_file(args.file, args.vdd, reads, args.window,
                             args.split)
        lines = []
        if len(reads) > 1:
            for (edge, _), (read_ok, t_access, split_v) in zip(reads, results):
                if read_ok:
                    lines.append(f"{pre}edge{edge}_t_access_ns = "
                                 f"{_ns(t_access):.4f}")
                lines.append(f"{pre}edge{edge}_read_ok = {int(read_ok)}")
                if split_v is not None:
                    lines.append(f"{pre}edge{edge}_split_mv = "
                                 f"{split_v * 1e3:.2f}")
        all_ok = all(read_ok for read_ok, _, _ in results)
        if all_ok:
            worst = max(t_access for _, t_access, _ in results)
            lines += [f"{pre}t_access_ns = {_ns(worst):.4f}",
                      f"{pre}read_ok = 1"]
        else:
            lines.append(f"{pre}read_ok = 0")
        splits = [split_v for _, _, split_v in results]
        if args.split is not None and None not in splits:
            lines.append(f"{pre}split_mv = {min(splits) * 1e3:.2f}")
    except AccessError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def _ns(t_access):
    t_ns = t_access * 1e9
    if not math.isfinite(t_ns):
        raise AccessError("the access time is not finite")
    return t_ns


if __name__ == "__main__":
    sys.exit(main())
