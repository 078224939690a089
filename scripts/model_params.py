#!/usr/bin/env python3
"""Parameters of the real-number model eggtwin_model (model/eggtwin.sv) from
the block benches of benches/model/blocks.sp at one corner.

Inputs are the ngspice wrdata files that the deck writes (time in seconds,
voltages in volts; every vector beside its own time scale):

    path.txt   v(clk) v(wlen) v(wld) v(wl14_0) v(sae)    (10 columns)
    cell.txt   v(vc) v(cwl14) v(cdl) v(cdlb)             (8 columns)
    sense.txt  v(nsae) v(nq0) v(nq1) v(nq2) v(nq3)       (10 columns)

Measurement (crossings interpolated between samples; "half rail" is vdd/2):

* path: the read is the second rising CLK edge. t_clk_wlen is CLK to WLEN,
  t_segment WLEN to WLD, t_chain WLD to SAE, t_window WL14_0 to SAE, each
  from the first rising crossing through half rail after that CLK edge.
* cell: three reads (CELL_READS), each from the segment's rising crossing of
  half of the section's rail v(vc) at that moment to the moments t1, t2 at
  which the data-line split v(cdl) - v(cdlb) (pair 7 holds 1: DLB falls)
  first reaches SPLIT_MARKS (s1, s2). With the model's law
  split = V (1 - exp(-r (t - lag) / V)), the two marks give the discharge
  rate r (V/ns) and the lag (ns: the segment's rise before the cell conducts
  fully). The rate and lag at the corner's rail are rate_v_per_ns and
  t_lag_ns; the three reads' rates give vt_v of r(V) = k (V - vt)^alpha
  with alpha held at ALPHA (least squares on log r). When the lowest rail's
  read does not take place (its segment or split never rises), the law rests
  on the two upper reads and a note says so; fewer than two is an error.
* sense: reads every 25 ns from 25 ns (SENSE_SPLITS, SENSE_WORDS: the split
  and the word of each); the first only primes the outputs at 0 and is not
  judged. A read's value of each output is its level at the
  read's end (20 ns after its start) against half rail. sa_need_mv is the
  least split at which every read at that split and every larger split gives
  the right word on all four outputs. The timing of each read: from SAE's
  rising crossing of half rail to the last output's crossing of half rail
  (t_sa), and from there to that output's entry within 10 % of its rail (its
  band: above 0.9 vdd for a 1, below 0.1 vdd for a 0; t_out); an output not
  in its band by the read's end fails the read. t_sa and t_out
  are those of the worse (later) of the two reads at the least split in the
  staircase at or above the model's own split at SAE (the largest when the
  split lies above them all): the amplifier resolves faster with more split.

The model's split at SAE (mV) is 1000 V (1 - exp(-r (t_window - lag) / V))
at the corner's rail (as in model/eggtwin.sv).

Command line (run from the project root):

    python3 scripts/model_params.py --vdd V --path FILE --cell FILE
                                    --sense FILE [-o PARAMS]

prints every parameter as ``name = value`` and writes the model's parameter
file (``name value`` lines) to PARAMS. It is an error (one line ``error: ...``
on stderr, exit non-zero, no file written) when a file is missing or garbled,
when an edge or crossing is missing, when an output does not settle or when
no split of the staircase reads correctly.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402  (the shared reader beside this script)

#: Cell section: (start of the read in s, rail as a share of vdd), one a read.
CELL_READS = ((0.0, 1.0), (40e-9, 0.85), (80e-9, 0.70))
#: The splits (V) at which the cell section's discharge is timed.
SPLIT_MARKS = (0.1, 0.3)
#: Sense section: the reads' splits (V) and words, every 10 ns from 10 ns.
SENSE_SPLITS = (0.5,) + tuple(s for s in (0.02, 0.04, 0.06, 0.08, 0.1, 0.15, 0.25, 0.5) for _ in (0, 1))
SENSE_WORDS = (0,) + tuple(b for _ in range(8) for b in (1, 0))
SENSE_PERIOD = 25e-9
SENSE_SAMPLE = 20e-9
BAND = 0.1
#: The order of the parameters in the file (the model reads them by name).
NAMES = ("v_ref_v", "t_clk_wlen_ns", "t_segment_ns", "t_chain_ns", "t_window_ns", "t_sa_ns",
         "t_out_ns", "sa_need_mv", "rate_v_per_ns", "t_lag_ns", "vt_v", "alpha")


class ParamError(ValueError):
    """The block benches' waves cannot give the parameters."""


def read(path, nvec):
    """(t, [vectors]) of a wrdata file of nvec vectors, one time scale."""
    try:
        data = wrdata.read_wrdata(path, 2 * nvec)
    except wrdata.WrdataError as exc:
        raise ParamError(str(exc)) from None
    t = data[:, 0]
    for col in range(2, 2 * nvec, 2):
        if not np.array_equal(data[:, col], t):
            raise ParamError(f"{path}: column {col + 1} is not the time scale of column 1")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ParamError(f"{path}: time does not increase")
    return t, [data[:, 2 * k + 1] for k in range(nvec)]


def crossing(t, v, level, rising, after, name="signal"):
    """First crossing of level (upward or downward) at or after time after."""
    v = np.asarray(v, dtype=float)
    if rising:
        idx = np.flatnonzero((v[:-1] < level) & (v[1:] >= level) & (t[1:] >= after))
    else:
        idx = np.flatnonzero((v[:-1] > level) & (v[1:] <= level) & (t[1:] >= after))
    for i in idx:
        at = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
        if at >= after:
            return float(at)
    raise ParamError(f"{name} does not cross {level:.4g} V {'upward' if rising else 'downward'} "
                     f"after {after * 1e9:.4g} ns")


def path_times(t, clk, wlen, wld, wl, sae, vdd):
    """Stage times (ns) of the periphery's read: the second rising CLK edge."""
    half = vdd / 2
    first = crossing(t, clk, half, True, t[0], "CLK")
    edge = crossing(t, clk, half, True, first + 1e-12, "CLK")
    t_wlen = crossing(t, wlen, half, True, edge, "WLEN")
    t_wld = crossing(t, wld, half, True, edge, "WLD")
    t_wl = crossing(t, wl, half, True, edge, "WL14_0")
    t_sae = crossing(t, sae, half, True, edge, "SAE")
    times = {"t_clk_wlen_ns": t_wlen - edge, "t_segment_ns": t_wld - t_wlen,
             "t_chain_ns": t_sae - t_wld, "t_window_ns": t_sae - t_wl}
    for name, value in times.items():
        if not value > 0:
            raise ParamError(f"path: {name} is {value * 1e9:.4g} ns: the stages are out of order")
    return {name: value * 1e9 for name, value in times.items()}


def rate_and_lag(rail, t1_ns, t2_ns, marks=SPLIT_MARKS):
    """(r V/ns, lag ns) with mark_k = rail (1 - exp(-r (t_k - lag) / rail))."""
    s1, s2 = marks
    if not (rail > s2 > s1 > 0 and t2_ns > t1_ns):
        raise ParamError(f"cell: splits {s1}, {s2} V at {t1_ns:.4g}, {t2_ns:.4g} ns and "
                         f"{rail:.4g} V give no rate")
    u1, u2 = -rail * math.log(1.0 - s1 / rail), -rail * math.log(1.0 - s2 / rail)
    rate = (u2 - u1) / (t2_ns - t1_ns)
    return rate, t1_ns - u1 / rate


def cell_rates(t, vc, wl, dl, dlb):
    """[(rail V, rate V/ns, lag ns)] of the cell section's reads."""
    out = []
    split = np.asarray(dl) - np.asarray(dlb)
    for n, (start, _) in enumerate(CELL_READS):
        i = int(np.searchsorted(t, start + 5e-9))
        rail = float(vc[min(i, t.size - 1)])
        try:
            t_wl = crossing(t, wl, rail / 2, True, start, "segment 14")
            t1, t2 = (crossing(t, split, mark, True, t_wl, "data-line split") for mark in SPLIT_MARKS)
        except ParamError:
            if n < 2:
                raise
            # the lowest rail's read did not take place: the rail law rests on two reads
            print(f"note: cell: no read at {rail:.4g} V (the segment or the split never rose)", file=sys.stderr)
            break
        out.append((rail, *rate_and_lag(rail, (t1 - t_wl) * 1e9, (t2 - t_wl) * 1e9)))
    return out


#: The alpha-power law's exponent, held fixed: three rates fitted freely
#: gave exponents of 6 to 8 (the segment driver's slow rise at the lower
#: rails is in the cell section's timing), which no transistor law has.
ALPHA = 1.3


def fit_rail(points, alpha=ALPHA):
    """(vt, alpha) of r = k (V - vt)^alpha, alpha fixed: vt by least squares
    on log r over the (V, r) points (at least two)."""
    pts = sorted(points, reverse=True)
    if len(pts) < 2 or any(v <= 0 or r <= 0 for v, r in pts):
        raise ParamError("the rail law needs two or more positive (rail, rate) points")
    if any(not (a[0] > b[0] and a[1] > b[1]) for a, b in zip(pts, pts[1:])):
        raise ParamError("cell: the rates do not fall with the rail")

    def cost(vt):
        logs = [math.log(r) - alpha * math.log(v - vt) for v, r in pts]
        mean = sum(logs) / len(logs)
        return sum((x - mean) ** 2 for x in logs)

    lo, hi = -2.0, pts[-1][0] * (1 - 1e-6)
    for _ in range(200):  # golden-section search: the cost is unimodal in vt here
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if cost(m1) < cost(m2):
            hi = m2
        else:
            lo = m1
    vt = 0.5 * (lo + hi)
    if not 0.0 <= vt < pts[-1][0]:
        raise ParamError(f"cell: the rail law's threshold {vt:.4g} V lies outside 0 to {pts[-1][0]:.4g} V")
    return vt, alpha


def split_at_sae_mv(vdd, rate, t_window_ns, lag_ns):
    """The model's split at SAE (mV)."""
    return 1000.0 * vdd * (1.0 - math.exp(-rate * max(t_window_ns - lag_ns, 0.0) / vdd))


def sense_reads(t, sae, q, vdd):
    """[(split V, word, ok, t_sa ns, t_out ns)] of the sense section's reads;
    the times None when the read is wrong."""
    out = []
    half = vdd / 2
    for k, (split, word) in enumerate(zip(SENSE_SPLITS, SENSE_WORDS), start=1):
        if k == 1:
            continue  # the priming read
        start = k * SENSE_PERIOD
        end = start + SENSE_SAMPLE
        if end > t[-1]:
            raise ParamError(f"sense: the file ends before read {k}")
        i = int(np.searchsorted(t, end))
        ok = all((float(bit[i]) > half) == bool(word) for bit in q)
        t_sa = t_out = None
        if ok:
            t_sae = crossing(t, sae, half, True, start, "SAE")
            last = None
            for n, bit in enumerate(q):
                if (float(np.interp(t_sae, t, bit)) > half) == bool(word):
                    continue  # already at the word's side: not a moving output
                at = crossing(t, bit, half, bool(word), t_sae, f"Q{n}")
                try:
                    band = crossing(t, bit, (1 - BAND) * vdd if word else BAND * vdd, bool(word), at, f"Q{n}")
                except ParamError:
                    band = math.inf
                if band > end:
                    ok = False  # not at its rail by the read's end: a failed read
                    break
                if last is None or at > last[0]:
                    last = (at, band)
            if ok and last is None:
                raise ParamError(f"sense: no output moves in read {k}: nothing shows the read")
            if ok:
                t_sa, t_out = (last[0] - t_sae) * 1e9, (last[1] - last[0]) * 1e9
        out.append((split, word, ok, t_sa, t_out))
    return out


def sense_figures(reads, split_v):
    """(sa_need mV, t_sa ns, t_out ns) from the staircase's reads; the timing
    read at the least split at or above split_v."""
    splits = sorted({s for s, *_ in reads})
    good = [s for s in splits if all(ok for s2, _, ok, _, _ in reads if s2 >= s)]
    if not good:
        raise ParamError("sense: no split of the staircase reads correctly")
    need = min(good)
    at = next((s for s in splits if s >= split_v and s >= need), splits[-1])
    timed = [(t_sa, t_out) for s, _, ok, t_sa, t_out in reads if s == at and ok]
    if len(timed) < 2:
        raise ParamError(f"sense: the reads at {at * 1e3:.0f} mV are not both right")
    t_sa, t_out = max(timed, key=lambda pair: pair[0] + pair[1])
    return need * 1e3, t_sa, t_out


def params(vdd, path_file, cell_file, sense_file):
    """Every parameter of the model, by name."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ParamError(f"--vdd must be a positive voltage, not {vdd}")
    t, vecs = read(path_file, 5)
    out = {"v_ref_v": vdd}
    out.update(path_times(t, *vecs, vdd))
    t, vecs = read(cell_file, 4)
    rates = cell_rates(t, *vecs)
    rail0, rate0, lag0 = rates[0]
    if abs(rail0 - vdd) > 0.01 * vdd:
        raise ParamError(f"cell: the first read ran at {rail0:.4g} V, not at --vdd {vdd:.4g} V")
    out["rate_v_per_ns"], out["t_lag_ns"] = rate0, lag0
    out["vt_v"], out["alpha"] = fit_rail([(v, r) for v, r, _ in rates])
    split = split_at_sae_mv(vdd, rate0, out["t_window_ns"], lag0) / 1e3
    t, vecs = read(sense_file, 5)
    out["sa_need_mv"], out["t_sa_ns"], out["t_out_ns"] = sense_figures(sense_reads(t, vecs[0], vecs[1:], vdd), split)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_params.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--path", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sense", required=True)
    parser.add_argument("-o", dest="out", default=None)
    args = parser.parse_args(argv)
    try:
        values = params(args.vdd, args.path, args.cell, args.sense)
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    lines = [f"{name} {values[name]:.6g}" for name in NAMES]
    if args.out:
        with open(args.out, "w", encoding="ascii") as handle:
            handle.write("# eggtwin_model parameters: written by scripts/model_params.py\n")
            handle.write("\n".join(lines) + "\n")
    for name in NAMES:
        print(f"{name} = {values[name]:.6g}")
    split = split_at_sae_mv(args.vdd, values["rate_v_per_ns"], values["t_window_ns"], values["t_lag_ns"])
    print(f"model_split_mv = {split:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
