#!/usr/bin/env python3
"""Command bench of the real-number model eggtwin_model, at one corner.

    python3 benches/model/run.py            # bench model_read: blocks and model
    python3 benches/model/run.py --macro    # bench model: also the transistors

Run by signoff from the project root with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD set. In SIGNOFF_DIR it writes the decks of
benches/model/ with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT put in, and:

1. simulates the block benches (blocks.sp: path, cell, sense; standby.sp:
   the blocks' leakage; hold.sp: the pair's hold margin) and, with --macro,
   after them, the macro's read access through the extracted column
   (macro.sp), each ngspice on one thread;
2. writes the model's parameters from the block benches
   (scripts/model_params.py, params.txt);
3. runs the model in Icarus on the access reads (model_tb.sv, at vdd);
4. with --macro, times the transistors' reads and takes their least
   data-line split at SAE (scripts/access.py, edges 5 and 7 of
   stim/model.spice) and prints the agreement (scripts/model_agree.py).

Prints the model's access_ns, split_mv, read_ok, read_failures,
rail_check, sa_need_mv, read_rail_v, write_rail_v, hold_rail_v, hold_mv and
standby_ua and, with --macro, spice_access_ns, access_err_pct,
spice_split_mv and split_err_pct. Exits non-zero when a
simulation, a measurement or the model fails.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "model"
HOLD_FILES = [f"hold{k}.txt" for k in range(1, 6)]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


RUNNING = []


def fail(message):
    for proc in RUNNING:
        if proc.poll() is None:
            proc.kill()
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set (the bench runs under signoff)")
    return value


def write_deck(name, out, header, netlist):
    text = (HERE / name).read_text()
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    text = text.replace("$ROOT", str(ROOT))
    (out / name).write_text(text)


def start(deck, out):
    log = open(out / (deck + ".log"), "w")
    proc = subprocess.Popen(["ngspice", "-b", deck], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    RUNNING.append(proc)
    return proc, log


def finish(proc, deck, out, files):
    proc[0].wait()
    proc[1].close()
    text = (out / (deck + ".log")).read_text(errors="replace")
    if proc[0].returncode != 0 or re.search(r"^error|simulation\(s\) aborted|timestep too small", text, re.M | re.I):
        fail(f"{deck} failed (see {out / (deck + '.log')})")
    for name in files:
        if not (out / name).is_file():
            fail(f"{deck} wrote no {name}")


def run(cmd, out):
    result = subprocess.run(cmd, cwd=out, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"{' '.join(map(str, cmd))}: {result.stderr.strip() or result.stdout.strip()}")
    return result.stdout


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


def main(argv):
    macro = "--macro" in argv
    out = pathlib.Path(env("SIGNOFF_DIR"))
    header, netlist, vdd = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), float(env("SIGNOFF_VDD"))
    # ngspice reads the run folder's .spiceinit before the sign-off's, so this
    # one carries what the sign-off's benches run with: one thread, and the
    # kit's own initialisation (libs.tech/combined/spinit: HSPICE
    # compatibility, no model check), without which a macro deck spends
    # about three minutes expanding every transistor's model bins
    (out / ".spiceinit").write_text(SPICEINIT)
    write_deck("blocks.sp", out, header, netlist)
    write_deck("hold.sp", out, header, netlist)
    write_deck("standby.sp", out, header, netlist)
    jobs = {"blocks.sp": start("blocks.sp", out), "hold.sp": start("hold.sp", out)}
    finish(jobs["hold.sp"], "hold.sp", out, HOLD_FILES)
    # the short decks one after the other beside the long one
    finish(start("standby.sp", out), "standby.sp", out, ["standby.txt"])
    finish(jobs["blocks.sp"], "blocks.sp", out, ["path.txt", "cell.txt", "sense.txt"])
    if macro:
        # after the blocks, beside the model: one macro deck's memory (about
        # 2.6 GB) at a time, not that and the blocks' (1.1 GB) together, so
        # that the sign-off's parallel runs fit in memory
        write_deck("macro.sp", out, header, netlist)
        jobs["macro.sp"] = start("macro.sp", out)
    py = sys.executable
    params = figures(run([py, ROOT / "scripts" / "model_params.py", "--vdd", str(vdd), "--path", "path.txt",
                          "--cell", "cell.txt", "--sense", "sense.txt", "--standby", "standby.txt",
                          "--hold", *HOLD_FILES, "-o", "params.txt"], out))
    run(["iverilog", "-g2012", "-o", "model_tb.vvp", ROOT / "benches" / "model" / "model_tb.sv",
         ROOT / "model" / "eggtwin.sv"], out)
    model_text = run(["vvp", "-n", "model_tb.vvp", "+params=params.txt", f"+vdd={vdd}"], out)
    (out / "model.log").write_text(model_text)
    model = figures(model_text)
    shown = ("split_mv", "read_ok", "read_failures", "rail_check", "read_rail_v", "write_rail_v", "hold_rail_v",
             "hold_mv", "standby_ua")
    for name in shown:
        if name not in model:
            fail(f"the model printed no {name}")
    lines = [f"{name} = {model[name]}" for name in ("access_ns",) + shown if name in model]
    lines.append(f"sa_need_mv = {params['sa_need_mv']}")
    if macro:
        finish(jobs["macro.sp"], "macro.sp", out, ["macro_access.txt", "macro_split.txt"])
        spice = run([py, ROOT / "scripts" / "access.py", "macro_access.txt", "--vdd", str(vdd),
                     "--edge", "5", "--expect", "1111", "--edge", "7", "--expect", "0000",
                     "--split", "macro_split.txt"], out)
        (out / "spice_access.log").write_text(spice)
        lines = run([py, ROOT / "scripts" / "model_agree.py", "model.log", "spice_access.log"], out).splitlines() + \
            [line for line in lines if not line.startswith("access_ns") and not line.startswith("split_mv")]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
