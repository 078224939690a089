#!/usr/bin/env python3
"""Counts the words that a macro bench read back correctly.

    python3 scripts/words.py WAVES EXPECT --vdd V [--vddn V] [--prefix NAME]

WAVES is an ngspice wrdata file of v(clk) v(q0) v(q1) v(q2) v(q3) (pairs of
columns: time, value). EXPECT has one read a line: sample time in ns, the rail's
name (vdd or vddn), the expected word Q3..Q0, and the address; '#' starts a
comment. A word is correct when every bit at its sample time lies within 10% of
the rail from its expected level. Prints NAME_ok (words correct), NAME_read
(words read) and NAME_worst_mv (the least depth of any bit inside its band,
negative when a bit lies outside it).
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402  (the shared reader beside this script)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def read_waves(path):
    try:
        data = wrdata.read_wrdata(path, 10)
    except wrdata.WrdataError as error:
        fail(f"{error} (expected the time and value of clk and q0..q3)")
    if data.shape[0] < 2:
        fail(f"{path}: at least 2 rows are needed, found {data.shape[0]}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        fail(f"{path}: time runs backwards")
    return time, [data[:, 3 + 2 * bit] for bit in range(4)]


def read_expect(path, rails):
    reads = []
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        fail(str(error))
    for number, line in enumerate(lines, 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 4 or words[1] not in rails or len(words[2]) != 4 or set(words[2]) - {"0", "1"}:
            fail(f"{path}:{number}: expected 'time rail Q3..Q0 address', found {line!r}")
        try:
            reads.append((float(words[0]) * 1e-9, rails[words[1]], words[2]))
        except ValueError:
            fail(f"{path}:{number}: {words[0]!r} is no time")
    if not reads:
        fail(f"{path}: no reads")
    return reads


def count(time, bits, reads):
    """(words correct, worst margin in volts)."""
    good, worst = 0, np.inf
    for at, rail, word in reads:
        if not time[0] <= at <= time[-1]:
            fail(f"sample time {at * 1e9:g} ns lies outside the run ({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
        ok = True
        for bit in range(4):
            value = float(np.interp(at, time, bits[bit]))
            want = word[3 - bit] == "1"
            margin = (value - 0.9 * rail) if want else (0.1 * rail - value)
            worst = min(worst, margin)
            ok &= margin >= 0
        good += ok
    return good, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waves")
    parser.add_argument("expect")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vddn", type=float)
    parser.add_argument("--prefix", default="words")
    args = parser.parse_args(argv)
    rails = {"vdd": args.vdd} | ({"vddn": args.vddn} if args.vddn else {})
    time, bits = read_waves(args.waves)
    reads = read_expect(args.expect, rails)
    good, worst = count(time, bits, reads)
    print(f"{args.prefix}_ok = {good}")
    print(f"{args.prefix}_read = {len(reads)}")
    print(f"{args.prefix}_worst_mv = {worst * 1e3:.1f}")


if __name__ == "__main__":
    main()
