#!/usr/bin/env python3
"""Parameters of the real-number model eggtwin_model (model/eggtwin.sv) from
the block benches of benches/model/ at one corner.

Inputs are the files that the decks write (ngspice wrdata: time or sweep,
then value, for every vector; volts, seconds, amperes):

    path.txt     v(vdd) v(clk) v(wlen) v(wld) v(wl14_0) v(sae)    (blocks.sp)
                 v(dl0) v(dlb0) v(dl1) v(dlb1) v(dl2) v(dlb2) v(dl3) v(dlb3)
    cell.txt     v(vc) v(cwl14) v(cdl) v(cdlb) v(xcio.q14) v(xcio.qb14)
    sense.txt    v(nsae) v(nq0) v(nq1) v(nq2) v(nq3)
    standby.txt  "name = value" lines: ip iwa iwd0 iwdn ico isl vq vqb
                                                                  (standby.sp)
    hold1.txt ... hold5.txt   v(f) v(qb) v(f) v(q)                 (hold.sp)

Measurement (crossings interpolated between samples; "half rail" is half of
the section's supply at that moment):

* path: three reads, at the second, third and fourth rising CLK edges, at the
  rails RAILS (shares of vdd). t_clk_wlen is CLK to WLEN, t_segment WLEN to
  WLD, t_chain WLD to SAE, t_window WL14_0 to SAE, each from the first rising
  crossing through half rail after that CLK edge and before the next one.
  Where WL14_0 does not rise within the cycle, t_window is SAE less the
  cycle's end (negative: no split at SAE). The split at SAE, split_sae, is
  the least of the four slices' data-line splits DL - DLB (pair 7 holds 1:
  DLB falls) at SAE's rising crossing of half rail (scripts/access.py's
  split_at_sae, the measure of the macro's reads).
* cell: three blocks (CELL_BLOCKS, one a rail). The read: from the segment's
  rising crossing of half rail to the moments t1, t2 at which the data-line
  split v(cdl) - v(cdlb) (pair 7 holds 1: DLB falls) first reaches
  SPLIT_MARKS (s1, s2). With the model's law
  split = V (1 - exp(-r (t - lag) / V)), the two marks give the discharge
  rate r (V/ns), the cell's current over the data line's capacitance where
  the split passes through the range that the amplifier sees at SAE
  (the lag is not used: see t_open).
* t_open, the time for which the law's discharge at rate r runs before SAE
  at that rail, is the time that it takes to reach the path section's
  split at SAE: t_open = -(V / r) ln(1 - split_sae / V); so the model's
  split at SAE is the path section's at each of the three rails, with the
  addressed segment rising as in the macro. Where the split at SAE is nil
  or negative, or t_open comes out at most T_OPEN_FLOOR_NS (the segment
  rises at or after SAE), t_open is held at T_OPEN_FLOOR_NS: no split at
  SAE, a figure and a note, not an error. The cell section's own segment
  rises from an ideal select edge with one cell on it, far faster than the
  macro's, so its cell conducts earlier against the segment's half rail:
  a window timed from the cell section's start of conduction (t_window
  less its lag) gave 2.3 times the macro's split at SAE at ss_cold.
* The writes (cell section): 0, then 1, with both
  segments of the pair raised for WRITE_WL_NS; the write time is from the
  segment's rising crossing of half rail to the crossing of the pair's
  BL-side node Q14 and BLB-side node QB14 (the cell flips); t_write is the
  slower of the two. A write whose segments do not reach half rail, or
  whose pair does not flip while they are up, fails at that rail; so does a
  read whose segment does not reach half rail before the writes begin.
* A rail below vdd whose read (path or cell) or write does not take place
  sets v_read_fail_v or v_write_fail_v (the highest such rail; 0 when none),
  and its figures are carried on from the two rails above by the model's law
  (a note says so). The reads at vdd and 0.85 vdd must take place. A write
  that fails at vdd or 0.85 vdd is a figure, not an error: the rails from it
  down carry the section's wordline time WRITE_WL_NS, a lower bound.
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
* standby: standby_ua = -(ip + 64 iwa + iwd0 + 15 iwdn + 16 ico + 4 isl) * 1e6, the
  blocks counted as the macro holds them (STANDBY_COUNT); the pair sampled
  (vq, vqb) must still hold its word.
* hold: the butterfly of each file (scripts/snm.py, the smaller lobe) at its
  rail (the largest forced value; the rails fall file by file); hold_mv is
  the margin at the first rail (0.7 V). v_hold_v is the rail at which the
  margin falls to 0: the margin is clipped at 0 (a lost lobe), so the line
  through the two lowest rails with a positive margin is carried down to 0,
  bounded below by the highest rail at which the margin is 0; the first
  rail when the margin is 0 there, the lowest rail when it is positive at
  every rail and the line falls no further (a note says so when the figure
  lies below the rails simulated).

The model's split at SAE (mV) is 1000 V (1 - exp(-r t_open / V)) at the
corner's rail (as in model/eggtwin.sv).

Command line (run from the project root):

    python3 scripts/model_params.py --vdd V --path FILE --cell FILE
        --sense FILE --standby FILE --hold F1 F2 F3 ... [-o PARAMS]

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
import access  # noqa: E402  (the macro's split at SAE, the same measure)

#: The rails of the path and cell sections, as shares of vdd.
RAILS = (1.0, 0.85, 0.70)
#: Cell section: the start of each rail's block (s).
CELL_BLOCKS = (0.0, 100e-9, 200e-9)
#: Within a block: the read's start, the write of 0's and of 1's (s).
CELL_READ, CELL_WRITE0, CELL_WRITE1 = 0.0, 36e-9, 63e-9
#: How long the segments stay up in a write (ns, from the rise).
WRITE_WL_NS = 20.0
#: The splits (V) at which the cell section's discharge rate is timed:
#: about the split at which SAE fires (145 to 169 mV least over the slices
#: at ss_cold, 1.14 and 0.97 V, where the transistor rows hold it between
#: 100 and 250 mV), below it and at it, so that the rate is the one with
#: which the data lines approach the amplifier's decision. At (0.1, 0.3) V
#: the rate was that of the steeper part of the discharge above SAE's
#: split (0.49 V/ns against 0.28 V/ns at ss_cold, 1.14 V).
SPLIT_MARKS = (0.05, 0.15)
#: The data-line word of the path section's reads (Q3..Q0): pair 7 holds 1.
PATH_WORD = "1111"
#: Sense section: the reads' splits (V) and words, every 25 ns from 25 ns.
SENSE_SPLITS = (0.5,) + tuple(s for s in (0.02, 0.04, 0.06, 0.08, 0.1, 0.15, 0.25, 0.5) for _ in (0, 1))
SENSE_WORDS = (0,) + tuple(b for _ in range(8) for b in (1, 0))
SENSE_PERIOD = 25e-9
SENSE_SAMPLE = 20e-9
BAND = 0.1
#: Standby section: each supply's current and how many of its group the macro holds.
STANDBY_COUNT = {"ip": 1, "iwa": 64, "iwd0": 1, "iwdn": 15, "ico": 16, "isl": 4}
#: t_open (ns) where the cell starts to conduct at or after SAE: the split at
#: SAE is then nil; the floor keeps the model's law over the rail defined.
T_OPEN_FLOOR_NS = 0.001
#: Figures over the rail, each written at vdd, 0.85 vdd and 0.7 vdd
#: (rail_name), and the unit that ends their names.
OVER_RAIL = ("t_clk_wlen", "t_segment", "t_chain", "t_open", "rate", "t_write")
UNIT = {"t_clk_wlen": "ns", "t_segment": "ns", "t_chain": "ns", "t_open": "ns", "rate": "v_per_ns",
        "t_write": "ns"}


def rail_name(base, k):
    """Parameter name of figure base at rail k (0: vdd, 1: mid, 2: low)."""
    return f"{base}_{('', 'mid_', 'low_')[k]}{UNIT[base]}".replace("__", "_")


#: The order of the parameters in the file (the model reads them by name).
NAMES = (("v_ref_v", "v_mid_v", "v_low_v")
         + tuple(rail_name(base, k) for base in OVER_RAIL for k in range(3))
         + ("t_sa_ns", "t_out_ns", "sa_need_mv", "v_read_fail_v", "v_write_fail_v",
            "hold_mv", "v_hold_v", "standby_ua"))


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


def crossing(t, v, level, rising, after, name="signal", before=None):
    """First crossing of level (upward or downward) at or after time after
    (and before time before, when given)."""
    v = np.asarray(v, dtype=float)
    if rising:
        idx = np.flatnonzero((v[:-1] < level) & (v[1:] >= level) & (t[1:] >= after))
    else:
        idx = np.flatnonzero((v[:-1] > level) & (v[1:] <= level) & (t[1:] >= after))
    for i in idx:
        at = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
        if at >= after and (before is None or at < before):
            return float(at)
    raise ParamError(f"{name} does not cross {level:.4g} V {'upward' if rising else 'downward'} "
                     f"after {after * 1e9:.4g} ns" + ("" if before is None else f" and before {before * 1e9:.4g} ns"))


def path_times(t, vdd_v, clk, wlen, wld, wl, sae, *lines):
    """[(rail V, {stage: ns, "split_sae": V}) or (rail V, None)] of the three
    reads: the second, third and fourth rising CLK edges, each crossing
    before the next edge; None when the read does not take place. lines:
    DL0, DLB0, ... DL3, DLB3."""
    if len(lines) != 8:
        raise ParamError(f"path: {len(lines)} data-line vectors, not the four slices' DL and DLB")
    edges = []
    after = t[0]
    for _ in range(len(RAILS) + 1):
        # CLK's own rail at the edge: the supply there
        at = crossing(t, np.asarray(clk) / np.maximum(np.asarray(vdd_v), 1e-3), 0.5, True, after, "CLK")
        edges.append(at)
        after = at + 1e-12
    out = []
    for n, edge in enumerate(edges[1:]):
        nxt = edges[n + 2] if n + 2 < len(edges) else None
        half = float(np.interp(edge, t, vdd_v)) / 2
        try:
            t_wlen = crossing(t, wlen, half, True, edge, "WLEN", nxt)
            t_wld = crossing(t, wld, half, True, edge, "WLD", nxt)
            t_sae = crossing(t, sae, half, True, edge, "SAE", nxt)
        except ParamError:
            if n == 0:
                raise
            out.append((2 * half, None))
            continue
        try:
            t_wl = crossing(t, wl, half, True, edge, "WL14_0", nxt)
        except ParamError:
            # the addressed segment does not rise within the cycle: at the
            # earliest it rises at the cycle's end, so the window is at
            # most SAE less that end (negative: no split at SAE)
            t_wl = nxt if nxt is not None else float(t[-1])
        times = {"t_clk_wlen": t_wlen - edge, "t_segment": t_wld - t_wlen,
                 "t_chain": t_sae - t_wld, "t_window": t_sae - t_wl}
        for name, value in times.items():
            # the window may close before the addressed segment rises: a
            # figure (no split at SAE), not a fault of the measurement
            if name != "t_window" and not value > 0:
                raise ParamError(f"path: {name} is {value * 1e9:.4g} ns at {2 * half:.4g} V: the stages are out of order")
        figs = {name: value * 1e9 for name, value in times.items()}
        try:
            figs["split_sae"] = access.split_at_sae(t, sae, list(lines[0::2]), list(lines[1::2]), edge,
                                                    nxt if nxt is not None else float(t[-1]), 2 * half, PATH_WORD)
        except access.AccessError as exc:
            raise ParamError(f"path: {exc}") from None
        if figs["split_sae"] is None:
            raise ParamError(f"path: SAE does not rise through half rail at {2 * half:.4g} V")
        out.append((2 * half, figs))
    return out


def rate_and_lag(rail, t1_ns, t2_ns, marks=SPLIT_MARKS):
    """(r V/ns, lag ns) with mark_k = rail (1 - exp(-r (t_k - lag) / rail))."""
    s1, s2 = marks
    if not (rail > s2 > s1 > 0 and t2_ns > t1_ns):
        raise ParamError(f"cell: splits {s1}, {s2} V at {t1_ns:.4g}, {t2_ns:.4g} ns and "
                         f"{rail:.4g} V give no rate")
    u1, u2 = -rail * math.log(1.0 - s1 / rail), -rail * math.log(1.0 - s2 / rail)
    rate = (u2 - u1) / (t2_ns - t1_ns)
    return rate, t1_ns - u1 / rate


def cell_blocks(t, vc, wl, dl, dlb, q, qb):
    """[(rail V, rate V/ns or None, lag ns or None, t_write ns or None)] of
    the cell section's three blocks; None where the read or a write does not
    take place."""
    out = []
    split = np.asarray(dl) - np.asarray(dlb)
    flip = np.asarray(q) - np.asarray(qb)
    for n, start in enumerate(CELL_BLOCKS):
        i = int(np.searchsorted(t, start + 10e-9))
        if i >= t.size:
            raise ParamError(f"cell: the file ends before the block at {start * 1e9:.4g} ns")
        rail = float(vc[i])
        rate = lag = None
        try:
            t_wl = crossing(t, wl, rail / 2, True, start + CELL_READ, "segment 14", start + CELL_WRITE0)
            t1, t2 = (crossing(t, split, mark, True, t_wl, "data-line split", start + CELL_WRITE0)
                      for mark in SPLIT_MARKS)
            rate, lag = rate_and_lag(rail, (t1 - t_wl) * 1e9, (t2 - t_wl) * 1e9)
        except ParamError:
            if n < 2:
                raise
        t_write = 0.0
        for begin, rising in ((CELL_WRITE0, False), (CELL_WRITE1, True)):
            try:
                # the segments must rise within the write, and the pair flip while they are up
                t_rise = crossing(t, wl, rail / 2, True, start + begin, "segment 14",
                                  start + begin + WRITE_WL_NS * 1e-9)
                at = crossing(t, flip, 0.0, rising, t_rise, "Q14 - QB14", t_rise + WRITE_WL_NS * 1e-9)
            except ParamError:
                t_write = None
                break
            t_write = max(t_write, (at - t_rise) * 1e9)
        out.append((rail, rate, lag, t_write))
    return out


def law_exponent(v_hi, q_hi, v_lo, q_lo):
    """Exponent k of q = q_hi (V / v_hi)^k through two rails."""
    return math.log(q_lo / q_hi) / math.log(v_lo / v_hi)


def over_rail(rails, values, v):
    """The model's law over the rail: a power law of V through the two
    nearest bench rails (rails falling, values positive), carried on beyond
    the first and last with the nearest pair's exponent."""
    k = 0 if v >= rails[1] else 1
    return values[k] * (v / rails[k]) ** law_exponent(rails[k], values[k], rails[k + 1], values[k + 1])


def carry(rails, values):
    """Values with the lowest rail's None carried on from the two above by
    the law's exponent there."""
    values = list(values)
    if values[0] is None or values[1] is None:
        raise ParamError(f"a figure over the rail is missing at vdd or 0.85 vdd: {values}")
    if values[2] is None:
        values[2] = values[1] * (rails[2] / rails[1]) ** law_exponent(rails[0], values[0], rails[1], values[1])
    if any(v is None or not v > 0 for v in values):
        raise ParamError(f"a figure over the rail is missing or not positive: {values}")
    return tuple(values)


def open_time(rail, rate, split):
    """t_open (ns): how long the law's discharge at rate (V/ns) takes to
    reach split (V) at rail (V); None where the split is nil or negative."""
    if not split > 0:
        return None
    if not split < rail:
        raise ParamError(f"path: a split of {split:.4g} V at SAE at a rail of {rail:.4g} V")
    return -rail / rate * math.log(1.0 - split / rail)


def split_at_sae_mv(vdd, rate, t_open_ns):
    """The model's split at SAE (mV)."""
    return 1000.0 * vdd * (1.0 - math.exp(-rate * max(t_open_ns, 0.0) / vdd))


def read_named(path):
    """{name: float} of a file of "name = value" lines (ngspice print)."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise ParamError(f"cannot read {path}: {exc}") from None
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise ParamError(f"{path}: not a 'name = value' line: {line!r}")
        try:
            out[parts[0].strip()] = float(parts[1])
        except ValueError:
            raise ParamError(f"{path}: {parts[0].strip()} is not a number: {parts[1].strip()!r}") from None
    return out


def standby_ua(path, vdd):
    """The macro's standby current (uA) from the standby section's currents."""
    figs = read_named(path)
    for name in list(STANDBY_COUNT) + ["vq", "vqb"]:
        if name not in figs or not math.isfinite(figs[name]):
            raise ParamError(f"{path}: no {name}")
    if not (figs["vq"] > 0.9 * vdd and figs["vqb"] < 0.1 * vdd):
        raise ParamError(f"{path}: the sampled pair lost its word (Q14 {figs['vq']:.4g} V, QB14 {figs['vqb']:.4g} V)")
    total = -sum(count * figs[name] for name, count in STANDBY_COUNT.items()) * 1e6
    if not total > 0:
        raise ParamError(f"{path}: the blocks draw no current from the rail ({total:.4g} uA)")
    return total


def hold_margins(paths):
    """[(rail V, margin mV)] of the hold butterflies, rails falling."""
    import snm  # scripts/snm.py, beside this script
    out = []
    for path in paths:
        try:
            data = wrdata.read_wrdata(path, 8)
        except wrdata.WrdataError as exc:
            raise ParamError(str(exc)) from None
        x1, y1, x2, y2 = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        rail = float(np.max(x1))
        if not rail > 0:
            raise ParamError(f"{path}: the forced node never rises")
        try:
            lobes = snm.snm(x1, y1, x2, y2)
        except snm.SnmError as exc:
            raise ParamError(f"{path}: {exc}") from None
        out.append((rail, 1000.0 * min(lobes)))
    if len(out) < 3 or any(not a[0] > b[0] for a, b in zip(out, out[1:])):
        raise ParamError("hold: three or more butterflies at falling rails are needed")
    return out


def hold_rail(margins):
    """(v_hold V, below the rails simulated?): the rail at which the hold
    margin falls to 0 (margins: (rail, mV), rails falling)."""
    if margins[0][1] <= 0:
        return margins[0][0], False
    good = [m for m in margins if m[1] > 0]
    zero = next((m[0] for m in margins if m[1] <= 0), None)
    (va, ma), (vb, mb) = good[-2:] if len(good) >= 2 else (good[0], good[0])
    if len(good) < 2 or ma <= mb:
        # one positive rail, or a margin that does not fall with the rail
        return (zero if zero is not None else margins[-1][0]), zero is None
    v0 = vb - mb * (va - vb) / (ma - mb)
    if zero is not None:
        return max(v0, zero), False
    return max(v0, 0.0), v0 < margins[-1][0]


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


def params(vdd, path_file, cell_file, sense_file, standby_file, hold_files):
    """Every parameter of the model, by name."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ParamError(f"--vdd must be a positive voltage, not {vdd}")
    t, vecs = read(path_file, 14)
    path = path_times(t, *vecs)
    t, vecs = read(cell_file, 6)
    cell = cell_blocks(t, *vecs)
    rails = tuple(rail for rail, _ in path)
    for n, (share, (rail_p, _), (rail_c, *_)) in enumerate(zip(RAILS, path, cell)):
        if abs(rail_p - share * vdd) > 0.01 * vdd or abs(rail_c - share * vdd) > 0.01 * vdd:
            raise ParamError(f"read {n + 1} ran at {rail_p:.4g} V (path) and {rail_c:.4g} V (cell), "
                             f"not at {share * vdd:.4g} V")
    out = {"v_ref_v": vdd, "v_mid_v": rails[1], "v_low_v": rails[2]}
    # reads: a rail whose path or cell read does not take place
    read_fail = [p[1] is None or c[1] is None for p, c in zip(path, cell)]
    if read_fail[0] or read_fail[1]:
        raise ParamError("the reads at vdd and 0.85 vdd must take place")
    out["v_read_fail_v"] = rails[2] if read_fail[2] else 0.0
    if read_fail[2]:
        print(f"note: no read at {rails[2]:.4g} V: its figures carried on from the rails above", file=sys.stderr)
    stages = {name: [None if p is None else p[name] for _, p in path]
              for name in ("t_clk_wlen", "t_segment", "t_chain", "t_window")}
    stages["rate"] = [c[1] for c in cell]
    split_sae = [None if p is None else p["split_sae"] for _, p in path]
    stages["t_open"] = [None] * 3
    for k, (rail, rate, split) in enumerate(zip(rails, stages["rate"], split_sae)):
        if rate is None or split is None:
            continue
        value = open_time(rail, rate, split)
        if value is None or not value > T_OPEN_FLOOR_NS:
            # the segment rises at or after SAE: no split at SAE
            print(f"note: split at SAE {split * 1e3:.4g} mV at {rail:.4g} V: "
                  f"t_open held at {T_OPEN_FLOOR_NS} ns (no split at SAE)", file=sys.stderr)
            value = T_OPEN_FLOOR_NS
        stages["t_open"][k] = value
    if read_fail[2]:
        for name in stages:
            stages[name][2] = None
    # writes: from the highest rail that fails down, the section's wordline time
    writes = [c[3] for c in cell]
    fail = next((k for k, w in enumerate(writes) if w is None), None)
    out["v_write_fail_v"] = 0.0 if fail is None else rails[fail]
    if fail is not None:
        print(f"note: the write fails at {rails[fail]:.4g} V", file=sys.stderr)
        if fail == 2:
            writes[2] = None
        else:
            writes = writes[:fail] + [WRITE_WL_NS] * (3 - fail)
    stages["t_write"] = writes
    for name in OVER_RAIL:
        values = carry(rails, stages[name])
        for k in range(3):
            out[rail_name(name, k)] = values[k]
    out["t_window_ns"], out["path_split_mv"] = stages["t_window"][0], split_sae[0] * 1e3
    split = split_at_sae_mv(vdd, out["rate_v_per_ns"], out["t_open_ns"]) / 1e3
    t, vecs = read(sense_file, 5)
    out["sa_need_mv"], out["t_sa_ns"], out["t_out_ns"] = sense_figures(sense_reads(t, vecs[0], vecs[1:], vdd), split)
    out["standby_ua"] = standby_ua(standby_file, vdd)
    margins = hold_margins(hold_files)
    out["hold_mv"] = margins[0][1]
    out["v_hold_v"], guessed = hold_rail(margins)
    if guessed:
        print(f"note: hold margin positive down to {margins[-1][0]:.4g} V: v_hold_v "
              f"{out['v_hold_v']:.4g} V lies below the rails simulated", file=sys.stderr)
    print("note: hold margins " + ", ".join(f"{m:.1f} mV at {v:.3g} V" for v, m in margins), file=sys.stderr)
    for name in NAMES:
        value = out[name]
        if not math.isfinite(value) or (value <= 0 and name not in ("v_read_fail_v", "v_write_fail_v", "hold_mv",
                                                                       "v_hold_v", "t_out_ns")):
            raise ParamError(f"{name} is {value:.6g}: not a positive figure")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_params.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--path", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sense", required=True)
    parser.add_argument("--standby", required=True)
    parser.add_argument("--hold", nargs="+", required=True)
    parser.add_argument("-o", dest="out", default=None)
    args = parser.parse_args(argv)
    try:
        values = params(args.vdd, args.path, args.cell, args.sense, args.standby, args.hold)
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    lines = [f"{name} {values[name]:.6g}" for name in NAMES]
    if args.out:
        with open(args.out, "w", encoding="ascii") as handle:
            handle.write("# eggtwin_model parameters: written by scripts/model_params.py\n")
            handle.write("\n".join(lines) + "\n")
    for name in NAMES + ("t_window_ns", "path_split_mv"):
        print(f"{name} = {values[name]:.6g}")
    split = split_at_sae_mv(args.vdd, values["rate_v_per_ns"], values["t_open_ns"])
    print(f"model_split_mv = {split:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
