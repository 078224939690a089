#!/usr/bin/env python3
"""Design-review runs made outside the sign-off, once, and recorded.

    python3 scripts/review_runs.py link-sweep   # DR8: read margins with the link 1, 2, 3 x the pull-down
    python3 scripts/review_runs.py pair-op      # DR1: operating point of a coupled pair in both states

Each run writes its deck into build/review/NAME/, runs ngspice there (one
thread) with the kit's combined models at tt, 27 C, and prints its table.
The bitcell is the netlist that make writes, build/xschem/eggtwin_bitcell.spice.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import snm as snm_mod  # noqa: E402

CELL = ROOT / "build" / "xschem" / "eggtwin_bitcell.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def models(section="tt"):
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "sky130A/libs.tech/combined/sky130.lib.spice")
    if not root or not path.exists():
        sys.exit(f"error: the kit's models are not at {path}: set PDK_ROOT")
    return f".lib {path} {section}"


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)", done.stdout + done.stderr):
        sys.exit(f"error: ngspice failed in {folder}; see run.log")
    return done.stdout


def cell_text():
    if not CELL.exists():
        sys.exit(f"error: {CELL} is missing: run make netlist")
    return CELL.read_text()


def width(text, device):
    match = re.search(rf"(?m)^x?{device}\s.*?\bW=([\d.]+)", text, re.I)
    if not match:
        sys.exit(f"error: no device {device} with a W in {CELL}")
    return float(match[1])


def link_sweep():
    text = cell_text()
    pull_down = width(text, "MD1")
    deck = (ROOT / "benches" / "rsnm.sp").read_text()
    print("DR8 link sweep: rsnm bench, tt, 27 C, 1.2 V, schematic, no mismatch")
    print(f"pull-down W = {pull_down:g} um; link W = k x pull-down")
    print(f"{'k':>3} {'link W um':>10} {'coupled mV':>11} {'normal mV':>10} {'ratio':>7}")
    for k in (1, 2, 3):
        folder = ROOT / "build" / "review" / f"link_{k}"
        folder.mkdir(parents=True, exist_ok=True)
        link = k * pull_down
        area, perimeter = link * 0.29, 2 * (link + 0.29)
        variant = re.sub(r"(?m)^(x?ML\s.*?)\bW=\S+ (.*?)ad=\S+ as=\S+ pd=\S+ ps=\S+",
                         lambda m: f"{m[1]}W={link:g} {m[2]}ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}",
                         text, flags=re.I)
        if variant == text and k != round(width(text, "ML") / pull_down):
            sys.exit("error: could not resize the link device ML")
        (folder / "cell.spice").write_text(variant)
        body = deck.replace("../build/xschem/eggtwin_bitcell.spice", "cell.spice")
        body = body.replace(".param vdd=1.14", ".param vdd=1.2\n" + models())
        ngspice(folder, body)
        coupled = min(snm_mod.snm(*columns(folder / "bfly_coupled.txt")))
        normal = min(snm_mod.snm(*columns(folder / "bfly_normal.txt")))
        print(f"{k:>3} {link:>10.3g} {coupled * 1e3:>11.1f} {normal * 1e3:>10.1f} {coupled / normal:>7.3f}")


def columns(path):
    import numpy as np
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


PAIR = """* pair_op: a coupled pair (CL high) at rest, in both states
{models}
.include cell.spice
.param vdd=1.2
VDD VDD 0 {{vdd}}
VBL BL 0 {{vdd}}
VBLB BLB 0 {{vdd}}
VCL CL 0 {{vdd}}
XE BL BLB 0 CL QE QBE QBO VDD 0 eggtwin_bitcell
XO BLB BL 0 CL QO QBO QBE VDD 0 eggtwin_bitcell
.nodeset v(qe)={ne} v(qbo)={ne} v(qbe)={nb} v(qo)={nb}
.op
.control
run
print v(qe) v(qbo) v(qbe) v(qo)
.endc
.end
"""


def pair_op():
    cell = cell_text()
    print("DR1 pair operating point: CL high, wordlines low, bitlines at 1.2 V, tt, 27 C, schematic")
    print("BL-side nodes: QE (even row's Q), QBO (odd row's QB); BLB-side: QBE, QO")
    print(f"{'state':>8} {'QE':>8} {'QBO':>8} {'QBE':>8} {'QO':>8}")
    for name, high, low in (("stores 1", "{vdd}", "0"), ("stores 0", "0", "{vdd}")):
        folder = ROOT / "build" / "review" / f"pair_{name.split()[1]}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.spice").write_text(cell)
        out = ngspice(folder, PAIR.format(models=models(), ne=high, nb=low))
        values = {key: float(value) for key, value in re.findall(r"(?m)^v\((\w+)\)\s*=\s*(\S+)", out)}
        if set(values) != {"qe", "qbo", "qbe", "qo"}:
            sys.exit(f"error: pair_op printed {values}")
        print(f"{name:>8} " + " ".join(f"{values[k]:>8.4f}" for k in ("qe", "qbo", "qbe", "qo")))


if __name__ == "__main__":
    runs = {"link-sweep": link_sweep, "pair-op": pair_op}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        sys.exit(f"usage: review_runs.py {'|'.join(runs)}")
    runs[sys.argv[1]]()
