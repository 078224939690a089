#!/usr/bin/env python3
"""The standby bench on the kit's other model set (libs.tech/ngspice), outside CI.

    python3 benches/standby_ngspice.py RUN_FOLDER OUT_FOLDER [--process ff]

RUN_FOLDER is the run folder that `signoff sim signoff/eggtwin.toml standby
--corner ff_hot` left (build/.../spec/standby/ff_hot: run.sp, cells.spice,
and the .spiceinit one level up, in spice/): signoff's run.sp is the deck
benches/standby.sp behind a header that includes the corner's models from
libs.tech/combined, then the sign-off's netlists (cells.spice: the drawn
column and bitcell extracted, the other blocks from their schematics). This
script writes OUT_FOLDER/run.sp, the same deck with that header's model
lines replaced by the other set's own .lib call
($PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, section PROCESS; its
ff section has typical resistors and capacitors, which the macro does not
use), keeps the corner's .temp and rails, runs ngspice there (one thread,
signoff's .spiceinit) and prints the bench's figures.

The two model sets differ in leakage (an off pfet_01v8 0.42/0.15 um at ff,
70 C, 1.26 V: 0.97 nA in combined, 4.65 nA in ngspice); the sign-off
simulates combined. A model line left over, a header that is not signoff's,
or a failed run fail (exit 1).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

#: the header lines that load signoff's models: its .param switches and the
#: combined set's includes (the .temp, .option and rail lines stay)
MODEL_LINE = re.compile(r"^\.(include\s+\S*/libs\.tech/combined/\S+|param\s+(MC_MM_SWITCH|MC_PR_SWITCH|corner_factor"
                        r"|process_mc_factor|mismatch_factor)=\S+)\s*$")


class RunError(RuntimeError):
    """The run folder is not what signoff leaves, or ngspice failed."""


def deck(run_sp, process):
    """signoff's run.sp with its model header replaced by the other set's .lib call."""
    root = os.environ.get("PDK_ROOT")
    lib = Path(root or "", "sky130A/libs.tech/ngspice/sky130.lib.spice")
    if not root or not lib.exists():
        raise RunError(f"the kit's file {lib} is missing: set PDK_ROOT")
    lines = run_sp.read_text().splitlines()
    if not lines or not lines[0].startswith("* run at "):
        raise RunError(f"{run_sp} does not start with signoff's header ('* run at ...')")
    try:
        cells = lines.index(".include cells.spice")
    except ValueError:
        raise RunError(f"{run_sp} has no '.include cells.spice'") from None
    head = [line for line in lines[1:cells] if not MODEL_LINE.match(line)]
    dropped = cells - 1 - len(head)
    if dropped < 5:
        raise RunError(f"{run_sp}: only {dropped} model lines in the header; not signoff's combined set")
    if any("libs.tech/combined" in line for line in head + lines[cells:]):
        raise RunError(f"{run_sp}: a line of the combined set is left after the header")
    title = f"* standby on {lib} {process} (typical resistors and capacitors), from signoff's {lines[0][2:]}"
    return "\n".join([title, f".lib {lib} {process}", *head, *lines[cells:]]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("--process", default="ff", choices=["tt", "ss", "ff", "sf", "fs"])
    args = parser.parse_args(argv)
    try:
        text = deck(args.run_folder / "run.sp", args.process)
        spiceinit = args.run_folder.parents[2] / "spice" / ".spiceinit"
        if not spiceinit.exists():
            raise RunError(f"{spiceinit} is missing")
        out = args.out_folder
        out.mkdir(parents=True, exist_ok=True)
        for old in ("run.log", "words.txt"):
            (out / old).unlink(missing_ok=True)
        shutil.copy(args.run_folder / "cells.spice", out / "cells.spice")
        shutil.copy(spiceinit, out / ".spiceinit")
        (out / "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(out)})
        log = done.stdout + done.stderr
        (out / "run.log").write_text(log)
        if done.returncode or re.search(r"(?mi)^\s*error", log):
            raise RunError(f"ngspice failed in {out}; see run.log")
        figures = re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", done.stdout)
        if not any(name == "i_standby_ua" for name, _ in figures):
            raise RunError(f"no i_standby_ua in {out}/run.log")
    except (RunError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(text.splitlines()[0][2:])
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
