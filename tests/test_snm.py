"""Tests of the margin extractor scripts/snm.py on butterflies with known margins.

Every input is written by these tests at run time into pytest's tmp_path, in
the layout of ngspice ``wrdata FILE v(qb) v(q)``: Q, QB (curve 1, Q swept) and
QB, Q (curve 2, QB swept). Voltages are in volts; the rail is 1 V unless said.
"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "snm.py"

_spec = importlib.util.spec_from_file_location("snm", SCRIPT)
snm_mod = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(snm_mod)
snm = snm_mod.snm

TOL = 1e-9   # volts; the curves below are exact under linear interpolation


def pwl(points, x):
    """Piecewise-linear curve through (x, y) points, evaluated at x."""
    px, py = zip(*points)
    return np.interp(x, px, py)


def grid(step=0.01, vdd=1.0):
    return np.round(np.arange(0.0, vdd + step / 2, step), 12)


def butterfly(curve1, curve2, step=0.01):
    """Sample curve 1 (QB of Q) and curve 2 (Q of QB) on the same sweep."""
    x = grid(step)
    return x, pwl(curve1, x), x, pwl(curve2, x)


def write_wrdata(path, columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{v: .9e}" for v in row) + "\n"
                            for row in rows))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


# Steep piecewise-linear inverters: rail, a straight transition 0.1 V wide
# (slope -10), rail. In the plane x = Q, y = QB a line y = x + c meets each
# curve once, at x = g1(c) (curve 1) and x = g2(c) (curve 2); the largest
# square with its corners on the two curves has side |g1 - g2| at the best c.
#
# SYM: both curves switch at 0.5 V (0.45 to 0.55). Lobe 1 is bounded by the
# flat tops x = 0 (curve 2, y >= 0.55) and y = 1 (curve 1, x <= 0.45): the
# square from (0, 0.55) to (0.45, 1), side 0.45 V; lobe 2 the same by symmetry.
SYM1 = [(0.0, 1.0), (0.45, 1.0), (0.55, 0.0), (1.0, 0.0)]
SYM2 = SYM1
SYM_LOBE = 0.45
#
# SKEW: curve 1 switches at 0.6 V (1 at 0.55 to 0 at 0.65), curve 2 at 0.5 V.
#   curve 1 on its slope y = 6.5 - 10x:      g1(c) = (6.5 - c) / 11,  -0.65 <= c <= 0.45
#           on its top y = 1:                g1(c) = 1 - c,            c >= 0.45
#   curve 2 on its slope x = 5.5 - 10y:      g2(c) = (5.5 - 10c) / 11, -0.55 <= c <= 0.55
#           on x = 0 (c >= 0.55), on x = 1 (c <= -0.55).
#   d = g1 - g2 is piecewise linear, so its extremes are at the breaks:
#   c = 0.45:  g1 = 0.55, g2 = 1/11          -> d = 5.05/11 = 0.459091 (lobe 1)
#   c = 0.55:  g1 = 0.45, g2 = 0             -> d = 0.45
#   c = -0.55: g1 = 7.05/11, g2 = 1          -> d = -3.95/11 = -0.359091 (lobe 2)
#   c = -0.65: g1 = 0.65, g2 = 1             -> d = -0.35
#   the curves cross where (1 + 9c)/11 = 0, c = -1/9 (metastable point).
SKEW1 = [(0.0, 1.0), (0.55, 1.0), (0.65, 0.0), (1.0, 0.0)]
SKEW2 = SYM1
SKEW_LOBE1 = 5.05 / 11
SKEW_LOBE2 = 3.95 / 11
#
# MONO_END: curve 1 of SKEW whose pull-down only reaches 0.6 V (slope -4 from
# (0.55, 1) to (0.65, 0.6)), against curve 2 of SKEW. Curve 1 stays above and
# right of curve 2 everywhere: they meet only at the corner (0, 1), the state
# Q low. Lobe 1 keeps the square of SKEW (c = 0.45: 0.55 - 1/11 = 5.05/11);
# the state Q high is lost, lobe 2 = 0.
MONO_END1 = [(0.0, 1.0), (0.55, 1.0), (0.65, 0.6), (1.0, 0.6)]
MONO_END2 = SYM1
MONO_END_LOBE1 = 5.05 / 11
#
# MONO_MID: a monostable butterfly crossing once inside the plane, with a
# stretch of the other sign beyond the crossing that is not a lobe.
#   curve 1: (0, 1) - (0.5, 0.9) - (0.6, 0.6) - (1, 0.6)
#            top slope y = 1 - 0.2x:  g1(c) = (1 - c) / 1.2,   0.4 <= c <= 1
#   curve 2: Q = 1 up to QB = 0.45, 0.1 from QB = 0.55: in the plane
#            (1, 0.45) - (0.1, 0.55): g2(c) = 0.505 - 0.9c,  -0.55 <= c <= 0.45
#            x = 0.1 for 0.55 <= y <= 1:  g2 = 0.1,          0.45 <= c <= 0.9
#   c = 0.4:   g1 = 0.5,      g2 = 0.145 -> d = 0.355
#   c = 0.45:  g1 = 0.55/1.2, g2 = 0.1   -> d = 0.358333 (lobe 1, the largest)
#   the one crossing: (1 - c)/1.2 = 0.1 at c = 0.88, the point (0.1, 0.98);
#   beyond it, up to the end of curve 2 at c = 0.9, d = -0.016667: the tail
#   past the stable state, which a plain minimum of d would take for lobe 2.
MONO_MID1 = [(0.0, 1.0), (0.5, 0.9), (0.6, 0.6), (1.0, 0.6)]
MONO_MID2 = [(0.0, 1.0), (0.45, 1.0), (0.55, 0.1), (1.0, 0.1)]
MONO_MID_LOBE1 = 0.55 / 1.2 - 0.1


def test_symmetric_square():
    lobe1, lobe2 = snm(*butterfly(SYM1, SYM2))
    assert lobe1 == pytest.approx(SYM_LOBE, abs=TOL)
    assert lobe2 == pytest.approx(SYM_LOBE, abs=TOL)


def test_unequal_lobes():
    lobe1, lobe2 = snm(*butterfly(SKEW1, SKEW2))
    assert lobe1 == pytest.approx(SKEW_LOBE1, abs=TOL)
    assert lobe2 == pytest.approx(SKEW_LOBE2, abs=TOL)


def test_unequal_lobes_swapped_curves():
    # Swapping the curves mirrors the plane about Q = QB: the lobes swap.
    x1, y1, x2, y2 = butterfly(SKEW1, SKEW2)
    lobe1, lobe2 = snm(x2, y2, x1, y1)
    assert lobe1 == pytest.approx(SKEW_LOBE2, abs=TOL)
    assert lobe2 == pytest.approx(SKEW_LOBE1, abs=TOL)
    assert min(lobe1, lobe2) == pytest.approx(min(snm(x1, y1, x2, y2)), abs=TOL)


def test_coarse_sweep_interpolates():
    # A 50 mV sweep step holds every break of SKEW, so the interpolated curves
    # are the same and so is the answer; the lobe-2 square has its corners at
    # c = -0.55, between the samples of curve 1 (c = -0.1 and -0.65), where
    # a search over one curve's samples would give 0.35 instead of 0.359091.
    lobe1, lobe2 = snm(*butterfly(SKEW1, SKEW2, step=0.05))
    assert lobe1 == pytest.approx(SKEW_LOBE1, abs=TOL)
    assert lobe2 == pytest.approx(SKEW_LOBE2, abs=TOL)


def test_sweep_order_and_scale():
    # Sweeps written from the top down give the same result; a 1.2 V rail
    # (every voltage times 1.2) scales both lobes by 1.2.
    x1, y1, x2, y2 = butterfly(SKEW1, SKEW2)
    lobe1, lobe2 = snm(x1[::-1], y1[::-1], x2[::-1], y2[::-1])
    assert (lobe1, lobe2) == pytest.approx((SKEW_LOBE1, SKEW_LOBE2), abs=TOL)
    lobe1, lobe2 = snm(1.2 * x1, 1.2 * y1, 1.2 * x2, 1.2 * y2)
    assert (lobe1, lobe2) == pytest.approx((1.2 * SKEW_LOBE1, 1.2 * SKEW_LOBE2),
                                           abs=TOL)


def test_monostable_meeting_at_corner():
    lobe1, lobe2 = snm(*butterfly(MONO_END1, MONO_END2))
    assert lobe1 == pytest.approx(MONO_END_LOBE1, abs=TOL)
    assert lobe2 == 0.0


def test_monostable_crossing_inside_both_orders():
    x1, y1, x2, y2 = butterfly(MONO_MID1, MONO_MID2)
    lobe1, lobe2 = snm(x1, y1, x2, y2)
    assert lobe1 == pytest.approx(MONO_MID_LOBE1, abs=TOL)
    assert lobe2 == 0.0
    lobe1, lobe2 = snm(x2, y2, x1, y1)
    assert lobe1 == 0.0
    assert lobe2 == pytest.approx(MONO_MID_LOBE1, abs=TOL)


def _smooth(vdd, low, mid, gain, v):
    """Inverter-like curve from vdd down to low, switching at mid."""
    return low + (vdd - low) * 0.5 * (1.0 - np.tanh(gain * (v - mid) / vdd))


def _largest_square(xs, fs, ys, gs, lobe):
    """Largest square between y = f(x) (samples xs, fs) and x = g(y) (ys, gs).

    Lobe 1: lower-left corner on curve 2, square under curve 1 and right of
    curve 2; lobe 2: lower-left corner on curve 1, square over curve 1 and left
    of curve 2. Each edge is checked against the curves at 64 points, with a
    bisection on the side for every corner; nothing here uses the slope-+1
    construction of the script.
    """
    f = lambda x: np.interp(x, xs, fs)
    g = lambda y: np.interp(y, ys, gs)
    t = np.linspace(0.0, 1.0, 64)
    if lobe == 1:
        q = np.linspace(ys[0], ys[-1], 4001)
        p = g(q)
    else:
        p = np.linspace(xs[0], xs[-1], 4001)
        q = f(p)
    lo = np.zeros_like(p)
    hi = np.full_like(p, xs[-1] - xs[0])
    for _ in range(40):
        s = 0.5 * (lo + hi)
        edge_x = p[:, None] + s[:, None] * t      # along the top/bottom edge
        edge_y = q[:, None] + s[:, None] * t      # along the left/right edge
        if lobe == 1:
            fits = ((f(edge_x).min(axis=1) >= q + s)
                    & (g(edge_y).max(axis=1) <= p))
        else:
            fits = ((f(edge_x).max(axis=1) <= q)
                    & (g(edge_y).min(axis=1) >= p + s))
        lo = np.where(fits, s, lo)
        hi = np.where(fits, hi, s)
    return lo.max()


def test_smooth_unequal_curves_against_direct_search():
    # Non-ideal read-like curves at 1.2 V: unequal switching points, gains and
    # read bumps, 241 samples. The direct search fits squares to the same
    # interpolated curves, so both must agree to its resolution (1 mV).
    vdd = 1.2
    v = np.linspace(0.0, vdd, 241)
    y1 = _smooth(vdd, 0.12, 0.62, 7.0, v)
    y2 = _smooth(vdd, 0.08, 0.52, 5.0, v)
    lobe1, lobe2 = snm(v, y1, v, y2)
    assert lobe1 == pytest.approx(_largest_square(v, y1, v, y2, 1), abs=1e-3)
    assert lobe2 == pytest.approx(_largest_square(v, y1, v, y2, 2), abs=1e-3)
    assert lobe1 > lobe2 + 0.05          # curve 1 switches later: lobe 1 wider
    assert snm(v, y2, v, y1) == pytest.approx((lobe2, lobe1), abs=1e-12)


def test_cli_figures_in_millivolts(tmp_path):
    path = write_wrdata(tmp_path / "skew.txt", butterfly(SKEW1, SKEW2))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    got = figures(result.stdout)
    assert list(got) == ["snm_lobe1_mv", "snm_lobe2_mv", "snm_mv"]
    assert got["snm_lobe1_mv"] == pytest.approx(1e3 * SKEW_LOBE1, abs=1e-3)
    assert got["snm_lobe2_mv"] == pytest.approx(1e3 * SKEW_LOBE2, abs=1e-3)
    assert got["snm_mv"] == pytest.approx(1e3 * SKEW_LOBE2, abs=1e-3)


def test_cli_prefix_and_monostable(tmp_path):
    path = write_wrdata(tmp_path / "mono.txt", butterfly(MONO_MID1, MONO_MID2))
    result = run(path, "--prefix", "snm_coupled")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["snm_coupled_lobe1_mv"] == pytest.approx(1e3 * MONO_MID_LOBE1,
                                                        abs=1e-3)
    assert got["snm_coupled_lobe2_mv"] == 0.0
    assert got["snm_coupled_mv"] == 0.0


def test_cli_ratio_both_orders(tmp_path):
    skew = write_wrdata(tmp_path / "skew.txt", butterfly(SKEW1, SKEW2))
    sym = write_wrdata(tmp_path / "sym.txt", butterfly(SYM1, SYM2))
    result = run("--ratio", sym, skew, "--prefix", "snm_ratio")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "snm_ratio": pytest.approx(SYM_LOBE / SKEW_LOBE2, abs=1e-6)}
    result = run("--ratio", skew, sym, "--prefix", "snm_ratio")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "snm_ratio": pytest.approx(SKEW_LOBE2 / SYM_LOBE, abs=1e-6)}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), result.stderr


def test_cli_ratio_by_zero_is_not_finite(tmp_path):
    # B has one lobe: the ratio is printed as inf, never as a number, so that a
    # row reading it fails; both with one lobe: nan.
    sym = write_wrdata(tmp_path / "sym.txt", butterfly(SYM1, SYM2))
    mono = write_wrdata(tmp_path / "mono.txt", butterfly(MONO_MID1, MONO_MID2))
    result = run("--ratio", sym, mono, "--prefix", "snm_ratio")
    assert result.returncode == 0
    assert result.stdout.split() == ["snm_ratio", "=", "inf"]
    assert result.stderr.startswith("note: ")
    result = run("--ratio", mono, mono, "--prefix", "snm_ratio")
    assert result.returncode == 0 and result.stdout.split() == ["snm_ratio", "=", "nan"]


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.txt"))
    assert_fails(run())


def _good_lines(tmp_path):
    path = write_wrdata(tmp_path / "good.txt", butterfly(SKEW1, SKEW2))
    return path.read_text().splitlines(keepends=True)


@pytest.mark.parametrize("garble", [
    lambda ls: ls[:40] + [ls[40].replace("e-", "x-", 1)] + ls[41:],
    lambda ls: ls[:40] + [ls[40].replace("0", "O")] + ls[41:],
    lambda ls: ["q qb qb q\n"] + ls,                  # wrdata header line
    lambda ls: ls[:40] + ["\n"] + ls[40:],            # a second sweep
    lambda ls: ls[:40] + [" nan nan nan nan\n"] + ls[41:],
    lambda ls: ls[:40] + [ls[40].rsplit(" ", 1)[0] + "\n"] + ls[41:],
], ids=["bad-exponent", "letter-o", "header", "blank-line", "nan", "short-line"])
def test_garbled_line_fails(tmp_path, garble):
    path = tmp_path / "garbled.txt"
    path.write_text("".join(garble(_good_lines(tmp_path))))
    assert_fails(run(path))


@pytest.mark.parametrize("ncols", [2, 3, 5, 6])
def test_wrong_column_count_fails(tmp_path, ncols):
    x1, y1, x2, y2 = butterfly(SKEW1, SKEW2)
    columns = [x1, y1, x2, y2, x2, y2][:ncols]
    assert_fails(run(write_wrdata(tmp_path / "cols.txt", columns)))


def test_too_few_points_fails(tmp_path):
    x = np.array([0.0, 0.3, 0.7, 1.0])
    with pytest.raises(snm_mod.SnmError):
        snm(x, 1 - x ** 0.5, x, 1 - x ** 0.5)
    assert_fails(run(write_wrdata(tmp_path / "few.txt",
                                  [x, 1 - x ** 0.5, x, 1 - x ** 0.5])))


def test_curves_that_do_not_span_the_sweep_fail():
    x1, y1, x2, y2 = butterfly(SKEW1, SKEW2)
    half = x2 <= 0.5
    with pytest.raises(snm_mod.SnmError):          # curve 2 swept half-way
        snm(x1, y1, x2[half], y2[half])
    with pytest.raises(snm_mod.SnmError):          # curve 1 beyond the sweep
        snm(x1, 2.0 * y1, x2, y2)


def test_not_a_butterfly_fails():
    x1, y1, x2, y2 = butterfly(SKEW1, SKEW2)
    with pytest.raises(snm_mod.SnmError):          # a buffer, not an inverter
        snm(x1, 1.0 - y1, x2, y2)
    with pytest.raises(snm_mod.SnmError):          # sweep not monotonic
        snm(np.concatenate((x1[:50], x1[51:], x1[50:51])), y1, x2, y2)
    with pytest.raises(snm_mod.SnmError):          # curves that never meet
        snm(x1, np.full_like(x1, 1.005), x2, np.full_like(x2, -0.005))


def test_bad_prefix_and_arguments_fail(tmp_path):
    path = write_wrdata(tmp_path / "skew.txt", butterfly(SKEW1, SKEW2))
    assert_fails(run(path, "--prefix", "SNM"))
    assert_fails(run(path, "--ratio", path, path))
    assert_fails(run(path, "--bogus"))
