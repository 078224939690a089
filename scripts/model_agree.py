#!/usr/bin/env python3
"""Agreement of the real-number model's read access with the transistors'.

    python3 scripts/model_agree.py MODEL_LOG SPICE_LOG

MODEL_LOG is the output of the model bench benches/model/model_tb.sv (lines
``name = value``: access_ns, split_mv, read_ok); SPICE_LOG that of
scripts/access.py on the macro's reads with --split (t_access_ns, read_ok,
split_mv). Prints

    access_ns = the model's access (ns, the worse of its two reads)
    spice_access_ns = the transistors' (ns, the worse of theirs)
    access_err_pct = |model - spice| / spice * 100
    split_mv = the model's data-line split at SAE (mV)
    spice_split_mv = the transistors' (mV, the least over the four slices
                     and the two reads, at SAE's half rail)
    split_err_pct = |model - spice| / spice * 100, of the splits

It is an error (``error: ...`` on stderr, exit non-zero, no figure) when a
file is missing, when a figure is missing or not a number, when either
side read a word wrong (read_ok not 1): a failed read has no access time,
or when the transistors' split is not positive (SAE did not rise, or the
data lines lie on the wrong side): there is nothing to hold the model to.
"""

import math
import re
import sys


class AgreeError(ValueError):
    """The two sides cannot be compared."""


def figures(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise AgreeError(f"cannot read {path}: {exc}") from None
    out = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            out[name] = float(value)
        except ValueError:
            raise AgreeError(f"{path}: {name} is not a number: {value!r}") from None
        if not math.isfinite(out[name]):
            raise AgreeError(f"{path}: {name} is not finite")
    return out


def need(figs, name, path):
    if name not in figs:
        raise AgreeError(f"{path}: no {name}")
    return figs[name]


def err_pct(model, spice, what="access times"):
    """|model - spice| / spice * 100: the transistors' figure must be
    positive, the model's not negative (a model's nil split is 100 % off)."""
    if not (model >= 0 and spice > 0):
        raise AgreeError(f"{what}: the transistors' must be positive and the model's not negative: "
                         f"model {model}, spice {spice}")
    return abs(model - spice) / spice * 100.0


def agree(model_path, spice_path):
    model, spice = figures(model_path), figures(spice_path)
    if need(model, "read_ok", model_path) != 1:
        raise AgreeError(f"{model_path}: the model read a word wrong")
    if need(spice, "read_ok", spice_path) != 1:
        raise AgreeError(f"{spice_path}: the transistors read a word wrong")
    m, s = need(model, "access_ns", model_path), need(spice, "t_access_ns", spice_path)
    m_split, s_split = need(model, "split_mv", model_path), need(spice, "split_mv", spice_path)
    return {"access_ns": m, "spice_access_ns": s, "access_err_pct": err_pct(m, s),
            "split_mv": m_split, "spice_split_mv": s_split,
            "split_err_pct": err_pct(m_split, s_split, "splits at SAE")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 2:
            raise AgreeError("usage: model_agree.py MODEL_LOG SPICE_LOG")
        out = agree(*argv)
    except AgreeError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
