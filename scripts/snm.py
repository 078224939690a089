#!/usr/bin/env python3
"""Static noise margin of a bitcell butterfly (Eggtwin margin extractor).

Input is an ngspice ``wrdata`` file of two transfer curves of the cell,
written as ``wrdata FILE v(qb) v(q)`` from benches where

* curve 1 forces Q and records QB:  QB = f1(Q)   (columns 1 and 2),
* curve 2 forces QB and records Q:  Q  = f2(QB)  (columns 3 and 4).

wrdata writes every vector beside its own sweep, so the file has exactly four
whitespace-separated numeric columns and no header: Q, QB, QB, Q.

Both curves are drawn in one plane, x = Q and y = QB. The static noise margin
of each lobe is the side of the largest axis-parallel square that fits between
the two curves in that lobe (Seevinck, List and Lohstroh, "Static-noise margin
analysis of MOS SRAM cells", IEEE JSSC 22(5), 1987):

* lobe 1 is the lobe of the state Q low, QB high (upper left of the plane),
* lobe 2 is the lobe of the state Q high, QB low (lower right).

Method. Every line y = x + c of slope +1 meets each monotonic-decreasing curve
exactly once, at x = g1(c) and x = g2(c). A square whose lower-left corner is
on the inner curve and whose upper-right corner is on the outer curve lies on
such a line, and its side is d(c) = g1(c) - g2(c) (positive in lobe 1, where
curve 1 is the outer curve; negative in lobe 2). Because both curves are
decreasing, the square's other two corners and its edges then lie between the
curves too, so each lobe's margin is the largest |d| over that lobe. The
curves are taken as the straight-line interpolation of their samples; d is
then piecewise linear in c with breaks at the samples of either curve, so its
largest value is found exactly at those breaks (nothing is snapped to a
sample of one curve only).

Zeros of d are the crossings of the two curves. Walking up in c (from the
Q-high corner towards the Q-low corner), d falls through zero at a stable
state and rises through zero at the metastable point. A lobe is a stretch of
one sign of d that ends on the metastable point; the stretches beyond the
stable states, towards the corners of the sweep, are not lobes. A curve end
where the two curves meet (within TOUCH_FRAC of the sweep span) counts as a
crossing. When the curves cross once, at a stable state, the cell is
monostable: the lobe of the surviving state is the stretch on the side of the
crossing that reaches across the plane, and the lost state's lobe is 0.

Command line (run from the project root):

    python3 scripts/snm.py FILE [--prefix NAME]
        prints NAME_lobe1_mv, NAME_lobe2_mv and NAME_mv (the smaller), in mV.
    python3 scripts/snm.py --ratio FILE_A FILE_B [--prefix NAME]
        prints NAME = snm(A) / snm(B), each the smaller of its two lobes;
        where snm(B) is 0 (B has one lobe) it prints NAME = inf (nan when
        snm(A) is 0 too), a value that is not a finite number, with a note
        on stderr, and exits 0.

The default NAME is ``snm`` (``snm_ratio`` with --ratio). Any bad or missing
input prints one line ``error: ...`` on stderr and exits non-zero, with no
figure printed.

As a module: ``snm(x1, y1, x2, y2) -> (lobe1, lobe2)`` in volts, raising
``SnmError`` (a ValueError) on input that is not a butterfly.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402  (the shared reader beside this script)

#: Fewest samples a curve may have.
MIN_POINTS = 5
#: The two sweeps must cover the same range within this fraction of the span.
SPAN_FRAC = 1e-3
#: A curve may leave the sweep range by at most this fraction of the span.
RANGE_FRAC = 1e-2
#: A curve may rise (against its decreasing sense) by at most this fraction
#: of the span, for solver noise on flat stretches.
RISE_FRAC = 1e-3
#: Curves closer than this fraction of the span touch (d counts as zero).
TOUCH_FRAC = 1e-5

_NAME = re.compile(r"[a-z][a-z0-9_]*")

STABLE = "stable"
METASTABLE = "metastable"


class SnmError(ValueError):
    """The input is not a butterfly of two transfer curves."""


def read_wrdata(path, ncols):
    """An ngspice wrdata file of ncols columns (see wrdata.read_wrdata)."""
    try:
        return wrdata.read_wrdata(path, ncols)
    except wrdata.WrdataError as exc:
        raise SnmError(str(exc)) from None


def _as_curve(sweep, out, name):
    """Validate one curve; return (sweep, out) sorted by increasing sweep."""
    sweep = np.asarray(sweep, dtype=float)
    out = np.asarray(out, dtype=float)
    if sweep.ndim != 1 or out.shape != sweep.shape:
        raise SnmError(f"{name}: sweep and value must be 1-D of equal length")
    if sweep.size < MIN_POINTS:
        raise SnmError(f"{name}: {sweep.size} points, at least "
                       f"{MIN_POINTS} needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(out))):
        raise SnmError(f"{name}: non-finite value")
    step = np.diff(sweep)
    if np.all(step < 0):
        sweep, out = sweep[::-1], out[::-1]
    elif not np.all(step > 0):
        raise SnmError(f"{name}: the sweep is not strictly monotonic")
    return sweep, out


def _check_decreasing(sweep, out, name, span):
    """A transfer curve of an inverting stage must not rise."""
    running_min = np.minimum.accumulate(out)
    rise = out[1:] - running_min[:-1]
    worst = int(np.argmax(rise))
    if rise[worst] > RISE_FRAC * span:
        raise SnmError(f"{name}: rises by {rise[worst]:.4g} V up to sweep "
                       f"{sweep[worst + 1]:.4g} V; not a decreasing "
                       "transfer curve")


def _diagonal_map(c, x, name):
    """Return (c, x) ordered by increasing c, which must be strictly monotonic."""
    if c[-1] < c[0]:
        c, x = c[::-1], x[::-1]
    if not np.all(np.diff(c) > 0):
        raise SnmError(f"{name}: meets a line of slope +1 more than once; "
                       "not a decreasing transfer curve")
    return c, x


def _sign_runs(d, tol):
    """Split d into runs of one sign; zeros (|d| <= tol) separate or pad them.

    Returns (runs, leading, trailing): runs as [sign, first, last] index triples of
    the nonzero samples (a run goes on across zeros between equal signs, which
    is a touch, not a crossing); leading and trailing are True when d is zero at the
    start or end of the range (the curves meet at a curve end).
    """
    sign = np.where(np.abs(d) <= tol, 0, np.sign(d)).astype(int)
    nonzero = np.flatnonzero(sign)
    if nonzero.size == 0:
        return [], True, True
    runs = []
    for idx in nonzero:
        if runs and runs[-1][0] == sign[idx]:
            runs[-1][2] = idx
        else:
            runs.append([int(sign[idx]), idx, idx])
    return runs, bool(nonzero[0] > 0), bool(nonzero[-1] < d.size - 1)


def snm(x1, y1, x2, y2):
    """Static noise margin of both lobes of a butterfly, in volts.

    x1, y1: curve 1, the sweep of Q and the resulting QB.
    x2, y2: curve 2, the sweep of QB and the resulting Q.
    Returns (lobe1, lobe2): lobe 1 holds the state Q low, lobe 2 the state
    Q high. A lobe that does not exist (monostable cell) is 0.0.
    Raises SnmError when the curves do not form a butterfly.
    """
    x1, y1 = _as_curve(x1, y1, "curve 1")
    x2, y2 = _as_curve(x2, y2, "curve 2")
    lo, hi = x1[0], x1[-1]
    span = hi - lo
    if abs(x2[0] - lo) > SPAN_FRAC * span or abs(x2[-1] - hi) > SPAN_FRAC * span:
        raise SnmError(f"the sweeps differ: curve 1 {lo:.4g}..{hi:.4g} V, "
                       f"curve 2 {x2[0]:.4g}..{x2[-1]:.4g} V")
    margin = RANGE_FRAC * span
    for name, out in (("curve 1", y1), ("curve 2", y2)):
        if out.min() < lo - margin or out.max() > hi + margin:
            raise SnmError(f"{name}: values {out.min():.4g}..{out.max():.4g} V "
                           f"leave the sweep range {lo:.4g}..{hi:.4g} V")
    _check_decreasing(x1, y1, "curve 1", span)
    _check_decreasing(x2, y2, "curve 2", span)

    # Position of each sample on the family of lines y = x + c.
    c1, g1 = _diagonal_map(y1 - x1, x1, "curve 1")   # point (Q, QB) = (x1, y1)
    c2, g2 = _diagonal_map(x2 - y2, y2, "curve 2")   # point (Q, QB) = (y2, x2)
    c_lo, c_hi = max(c1[0], c2[0]), min(c1[-1], c2[-1])
    if not c_hi > c_lo:
        raise SnmError("the curves share no stretch of the plane")
    cs = np.union1d(c1, c2)
    cs = np.union1d(cs[(cs > c_lo) & (cs < c_hi)], [c_lo, c_hi])
    d = np.interp(cs, c1, g1) - np.interp(cs, c2, g2)

    runs, leading, trailing = _sign_runs(d, TOUCH_FRAC * span)
    if not runs:
        return 0.0, 0.0                      # the curves coincide: no gain
    # Kind of each crossing, from the sign change walking up in c. A crossing
    # at a curve end takes its sign change from the one side it has.
    left = [None] * len(runs)
    right = [None] * len(runs)
    for k in range(1, len(runs)):
        kind = STABLE if runs[k - 1][0] > 0 else METASTABLE
        right[k - 1] = left[k] = kind
    if leading:
        left[0] = STABLE if runs[0][0] < 0 else METASTABLE
    if trailing:
        right[-1] = STABLE if runs[-1][0] > 0 else METASTABLE
    if len(runs) == 1 and not (leading or trailing):
        raise SnmError("the curves do not cross: not a butterfly")

    lobes = {1: 0.0, -1: 0.0}
    if METASTABLE in left or METASTABLE in right:
        chosen = [k for k in range(len(runs))
                  if METASTABLE in (left[k], right[k])]
    else:
        # Monostable: one crossing, a stable state. Its lobe is the side of
        # the crossing that reaches further across the plane.
        if len(runs) == 1:
            chosen = [0]
        else:
            first_end = cs[runs[0][2]]
            second_start = cs[runs[1][1]]
            chosen = [0] if first_end - c_lo >= c_hi - second_start else [1]
    for k in chosen:
        sign, first, last = runs[k]
        lobes[sign] = max(lobes[sign], float(np.max(np.abs(d[first:last + 1]))))
    return lobes[1], lobes[-1]


def snm_file(path):
    """Both lobes, in volts, of the butterfly in a wrdata file."""
    data = read_wrdata(path, 4)
    try:
        return snm(data[:, 0], data[:, 1], data[:, 2], data[:, 3])
    except SnmError as exc:
        raise SnmError(f"{path}: {exc}") from None


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SnmError(message)


def _figure(name, value, digits):
    if not math.isfinite(value):
        raise SnmError(f"{name} is not finite")
    return f"{name} = {value:.{digits}f}"


def main(argv=None):
    parser = _Parser(
        prog="snm.py",
        description="Static noise margin (Seevinck's largest square) of a "
                    "butterfly in an ngspice wrdata file: columns Q, QB "
                    "(curve 1, Q forced) and QB, Q (curve 2, QB forced).")
    parser.add_argument("file", nargs="?", help="wrdata file of the butterfly")
    parser.add_argument("--ratio", nargs=2, metavar=("FILE_A", "FILE_B"),
                        help="print snm(A)/snm(B), each its worse lobe")
    parser.add_argument("--prefix", default=None,
                        help="figure name prefix (default snm, or snm_ratio "
                             "with --ratio)")
    try:
        args = parser.parse_args(argv)
        if (args.file is None) == (args.ratio is None):
            raise SnmError("give one FILE, or --ratio FILE_A FILE_B")
        if args.ratio is not None:
            name = args.prefix or "snm_ratio"
            if not _NAME.fullmatch(name):
                raise SnmError(f"bad figure name {name!r}")
            worst_a = min(snm_file(args.ratio[0]))
            worst_b = min(snm_file(args.ratio[1]))
            if worst_b == 0.0:
                # One-lobe butterfly in B: the ratio has no finite value.
                # It is printed as such, so that a row that needs it fails
                # while the run's other figures stand.
                print(f"note: {args.ratio[1]}: SNM is 0, so the ratio is "
                      "not finite", file=sys.stderr)
                lines = [f"{name} = {'inf' if worst_a > 0 else 'nan'}"]
            else:
                lines = [_figure(name, worst_a / worst_b, 6)]
        else:
            name = args.prefix or "snm"
            if not _NAME.fullmatch(name):
                raise SnmError(f"bad figure name {name!r}")
            lobe1, lobe2 = snm_file(args.file)
            lines = [_figure(f"{name}_lobe1_mv", 1e3 * lobe1, 4),
                     _figure(f"{name}_lobe2_mv", 1e3 * lobe2, 4),
                     _figure(f"{name}_mv", 1e3 * min(lobe1, lobe2), 4)]
    except SnmError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
