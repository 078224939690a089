#!/usr/bin/env python3
"""What a mode change does to stored data: runs benches/mode_change.sp once,
outside the sign-off (`make mode-change`), and judges its reads in groups.

    python3 scripts/mode_change.py [--process tt] [--temp 27] [--vdd 1.2] [--vddn 1.8]

The deck runs in build/mode_change/ with ngspice (one thread) on the kit's
combined models of the process and the kit's standard cells, every block from
its schematic (the leaf cells as make netlists them, the levels in netlist/).
The reads of stim/mode_change.expect (benches/stimulus.py, bench mode_change)
are split by the pairs that the stimulus wrote alike or unlike in normal mode:

  before     the normal-mode reads before any change (every row)
  kept       pairs written alike: read in coupling mode after CL rises, then
             both rows in normal mode after CL falls (their word expected)
  unlike_*   pairs written unlike, read in coupling mode (coupled) and both
             rows after CL falls (after); _even counts the reads that gave
             the even row's word, _odd those that gave the odd row's

Each group is judged by scripts/words.py (a bit within 10% of the rail from
its level). Prints GROUP_ok and GROUP_read for each group. Exits non-zero when
ngspice fails or a group cannot be judged; an unmet group is printed, not an
error (the datasheet records the result).
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

DECK = ROOT / "benches" / "mode_change.sp"
EXPECT = ROOT / "benches" / "stim" / "mode_change.expect"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class ModeChangeError(RuntimeError):
    """The run or its reads cannot be judged."""


def written_rows(segments):
    """{row: word} of the normal-mode writes of the first segment."""
    first = segments[0]
    if first.cl:
        raise ModeChangeError("the stimulus does not start in normal mode")
    return {acc.addr >> 2: acc.data for acc in first.accesses if acc.ce and acc.we}


def read_expect(path):
    """[(line, rail, address)] of an expect file, in order; garbled lines fail."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ModeChangeError(f"cannot read {path}: {exc.strerror}") from None
    reads = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("vdd", "vddn") or not re.fullmatch(r"[01]{4}", fields[2]) \
                or not fields[3].isdigit():
            raise ModeChangeError(f"{path}:{number}: expected 'time rail Q3..Q0 address', found {raw!r}")
        reads.append((line, fields[1], int(fields[3])))
    if not reads:
        raise ModeChangeError(f"{path} holds no read")
    return reads


def groups(reads, rows):
    """Splits the reads into the groups named in the module's text.

    reads: [(line, rail, address)] in time order; rows: {row: word} written in
    normal mode. The segments are the runs of one rail: the first (normal
    mode) is 'before'; a coupling-mode read and a later normal-mode read fall
    in 'kept' when the pair's rows were written alike, else in the unlike
    groups, with the even row's and the odd row's word as the expected word.
    Returns {group: [expect lines]}."""
    out = {name: [] for name in ("before", "kept", "unlike_coupled_even", "unlike_coupled_odd",
                                 "unlike_after_even", "unlike_after_odd")}
    segment, last_rail = 0, reads[0][1]
    for line, rail, addr in reads:
        if rail != last_rail:
            segment, last_rail = segment + 1, rail
        if segment == 0:
            if rail != "vddn":
                raise ModeChangeError("the first reads are not in normal mode")
            out["before"].append(line)
            continue
        pair = addr >> 3  # coupling: pair = A[5:3]; normal: row = A[5:2], pair = row >> 1
        even, odd = rows.get(2 * pair), rows.get(2 * pair + 1)
        if even is None or odd is None:
            raise ModeChangeError(f"pair {pair} was not written in normal mode")
        if even == odd:
            out["kept"].append(line)
            continue
        when = "coupled" if rail == "vdd" else "after"
        time, rail_name, _, address = line.split()
        out[f"unlike_{when}_even"].append(f"{time} {rail_name} {even:04b} {address}")
        out[f"unlike_{when}_odd"].append(f"{time} {rail_name} {odd:04b} {address}")
    empty = [name for name, lines in out.items() if not lines]
    if empty:
        raise ModeChangeError(f"no read falls in {', '.join(empty)}")
    return out


def header(process, temp):
    root = os.environ.get("PDK_ROOT")
    models = Path(root or "", "sky130A/libs.tech/combined/sky130.lib.spice")
    cells = Path(root or "", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for path in (models, cells):
        if not root or not path.exists():
            raise ModeChangeError(f"the kit's file {path} is missing: set PDK_ROOT")
    return f".lib {models} {process}\n.include {cells}\n.option klu\n.temp {temp}\n"


def run(args, folder):
    deck = DECK.read_text().splitlines()
    text = [deck[0], header(args.process, args.temp)]
    for line in deck[1:]:
        if line.startswith(".param vdd="):
            line = f".param vdd={args.vdd} vddn={args.vddn}"
        match = re.match(r"\.include\s+(\S+)$", line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {DECK.parent / match.group(1)}"
        text.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("words.txt", "nodes.txt"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?mi)^\s*error", done.stdout + done.stderr) \
            or not (folder / "words.txt").exists():
        raise ModeChangeError(f"ngspice failed in {folder}; see run.log")


def judge(folder, split, vdd, vddn):
    figures = {}
    for name, lines in split.items():
        path = folder / f"{name}.expect"
        path.write_text("# generated by scripts/mode_change.py from stim/mode_change.expect\n" + "\n".join(lines) + "\n")
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "words.py"), str(folder / "words.txt"), str(path),
                               "--vdd", str(vdd), "--vddn", str(vddn), "--prefix", name],
                              capture_output=True, text=True)
        if done.returncode:
            raise ModeChangeError(f"words.py on {name}: {done.stderr.strip()}")
        for line in done.stdout.splitlines():
            key, _, value = line.partition(" = ")
            figures[key] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--vddn", type=float, default=1.8)
    parser.add_argument("--out", default=str(ROOT / "build" / "mode_change"))
    args = parser.parse_args(argv)
    try:
        split = groups(read_expect(EXPECT), written_rows(stimulus.mode_change()))
        folder = Path(args.out)
        run(args, folder)
        figures = judge(folder, split, args.vdd, args.vddn)
    except ModeChangeError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"mode_change at {args.process}, {args.temp:g} C, vdd {args.vdd:g} V, vddn {args.vddn:g} V (schematic)")
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
