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

Command line (run from the project root):

    python3 scripts/access.py FILE --vdd V --edge N --expect BITS
                              [--window NS] [--prefix NAME]

BITS is four characters 0 or 1, written Q3 Q2 Q1 Q0 from left to right (the
word as it reads, most significant bit first): --expect 1000 expects Q3 = 1
and Q2 = Q1 = Q0 = 0.

It prints ``t_access_ns = ...`` and ``read_ok = 1`` when the read is good,
and only ``read_ok = 0`` when a bit is not at its expected rail at the end of
the window (a failed read is a result, and exits 0). With --prefix NAME the
figures are NAME_t_access_ns and NAME_read_ok.

It is an error (one line ``error: ...`` on stderr, exit non-zero, no figure)
when the file is missing or garbled, when CLK does not swing to vdd, when CLK
has fewer than N rising edges, when the window runs past the end of the file,
or when no bit moves after the edge on a good read (the access time cannot be
measured: the bench must read a word that differs from the outputs' previous
value).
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
        raise AccessError(f"no Q bit moves after edge {edge}: the outputs "
                          "already held the expected word, so the access "
                          "time cannot be measured")
    return True, max(settled) - t0


def access_file(path, vdd, edge, expect, window_ns=None):
    """Access time of one read from a wrdata file; see access()."""
    data = read_wrdata(path, COLUMNS)
    t = data[:, 0]
    for col in range(2, COLUMNS, 2):
        if not np.array_equal(data[:, col], t):
            raise AccessError(f"{path}: column {col + 1} is not the same time "
                              "scale as column 1")
    q = [data[:, 3 + 2 * bit] for bit in range(BITS)]
    try:
        return access(t, data[:, 1], q, vdd, edge, expect, window_ns)
    except AccessError as exc:
        raise AccessError(f"{path}: {exc}") from None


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
    parser.add_argument("--edge", type=int, required=True,
                        help="rising CLK edge to time from, counted from 1")
    parser.add_argument("--expect", required=True,
                        help="expected word, 4 characters 0/1, Q3 first")
    parser.add_argument("--window", type=float, default=None, metavar="NS",
                        help="window after the edge, ns (default: up to the "
                             "next rising CLK edge or the end of the file)")
    parser.add_argument("--prefix", default=None,
                        help="figure names become NAME_t_access_ns and "
                             "NAME_read_ok")
    try:
        args = parser.parse_args(argv)
        if args.prefix is not None and not _NAME.fullmatch(args.prefix):
            raise AccessError(f"bad figure name prefix {args.prefix!r}")
        pre = f"{args.prefix}_" if args.prefix else ""
        read_ok, t_access = access_file(args.file, args.vdd, args.edge,
                                        args.expect, args.window)
        if read_ok:
            t_ns = t_access * 1e9
            if not math.isfinite(t_ns):
                raise AccessError("the access time is not finite")
            lines = [f"{pre}t_access_ns = {t_ns:.4f}", f"{pre}read_ok = 1"]
        else:
            lines = [f"{pre}read_ok = 0"]
    except AccessError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
