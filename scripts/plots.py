"""Datasheet plots of Eggtwin, outside CI (`make plots`).

    python3 scripts/plots.py run    the bench runs below, each into build/plots/NAME
    python3 scripts/plots.py draw   the pictures in docs/img/ from those runs

Each picture names in its title the command of the run that made it and the
view (the drawn column and bitcell from their extracted layouts, C only, the
other blocks from their schematics, which is what `signoff sim` simulates by
default; or the schematic everywhere with --schematic). A run that is
missing, failed or printed no figure stops the drawing with an error: no
picture is made from part of its data.

Pictures:
  butterfly_coupled.png  coupled pair (CL high) against the same cells in
                         normal mode (CL low), read condition, tt, 1.2 V
  butterfly_normal.png   one cell in normal mode at vddn 1.62 and 1.98 V, tt
  access_vs_vdd.png      coupling-mode access time against the rail, ss, 0 C
  standby_vs_temp.png    macro standby current against temperature, ff, 1.26 V
"""

import argparse
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "plots"
IMG = ROOT / "docs" / "img"
CONFIG = "signoff/eggtwin.toml"

# name: (bench, signoff sim options). Every macro run holds about 2.6 GB:
# at most two at once (-j 2).
RUNS = {
    "rsnm_tt": ("rsnm", ["--corner", "tt", "--samples", "0", "--at", "vdd=1.2"]),
    # one run holds both ends of the normal-mode rail (1.98 and 1.62 V)
    "rsnm_normal_tt": ("rsnm_normal", ["--corner", "tt", "--samples", "0"]),
    "access_ss_cold": ("access", ["--corner", "ss_cold", "--samples", "0",
                                  "--at", "vdd=1.0,1.07,1.14,1.2,1.26", "-j", "2"]),
    "standby_ff": ("standby", ["--corner", "ff_hot", "--samples", "0", "--schematic",
                               "--at", "temp=0,27,70", "-j", "1"]),
}

VIEW = "drawn column and bitcell extracted (C only), other blocks schematic"
SCHEMATIC = "schematic"
VIEW_CELL = "bitcell extracted from its drawn layout (C only)"


class PlotError(RuntimeError):
    """A run that a picture needs is missing, failed or garbled."""


def command(name):
    bench, options = RUNS[name]
    return ["signoff", "sim", CONFIG, bench, *options, "--out", f"build/plots/{name}"]


def command_text(name):
    return " ".join(command(name))


def run(names):
    for name in names:
        print("running:", command_text(name), flush=True)
        done = subprocess.run(command(name), cwd=ROOT)
        if done.returncode != 0:
            # a sweep past the specification's range misses its rows there
            # (access at 1.0 V); the drawing step reads every point's figures
            # and fails where one is missing
            print(f"note: {command_text(name)} exited with {done.returncode}; "
                  "each point's figures are checked when drawn", flush=True)


FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(path):
    """The 'name = number' lines of a bench's log or post-script log."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise PlotError(f"cannot read {path}: {exc.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def point_folders(name, bench, key):
    """{value of the swept key: run folder} of one signoff sim run."""
    base = OUT / name / "spec" / bench
    if not base.is_dir():
        raise PlotError(f"{base} is missing: run `python3 scripts/plots.py run` first")
    folders = {}
    for folder in sorted(base.iterdir()):
        match = re.search(rf"_{key}_([-+0-9.]+)$", folder.name)
        if not match:
            raise PlotError(f"{folder}: not a run at a {key} of the sweep")
        folders[float(match.group(1))] = folder
    if not folders:
        raise PlotError(f"{base} holds no run")
    return folders


def need(found, names, where):
    missing = [n for n in names if n not in found]
    if missing:
        raise PlotError(f"{where}: no {', '.join(missing)} (the run failed or printed nothing)")
    return [found[n] for n in names]


def butterfly(path):
    """Curve 1 (x swept, y read) and curve 2 mirrored, from a 4-column wrdata file."""
    try:
        data = wrdata.read_wrdata(path, 4)
    except wrdata.WrdataError as exc:
        raise PlotError(str(exc)) from None
    return (data[:, 0], data[:, 1]), (data[:, 3], data[:, 2])


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _title(ax, text, run_name, view):
    lines = [text, *textwrap.wrap(f"run: {command_text(run_name)}", 78, subsequent_indent="  "),
             *textwrap.wrap(f"view: {view}", 78, subsequent_indent="  ")]
    ax.set_title("\n".join(lines), fontsize=7, loc="left")


def draw_butterfly_coupled(plt):
    folders = point_folders("rsnm_tt", "rsnm", "vdd")
    if 1.2 not in folders:
        raise PlotError("rsnm_tt: no run at vdd 1.2")
    folder = folders[1.2]
    log = figures(folder / "post.log")
    coupled_mv, normal_mv, ratio = need(log, ["snm_coupled_mv", "snm_normal_mv", "snm_ratio"], folder)
    fig, ax = plt.subplots(figsize=(5.2, 5.6), dpi=110)
    for file, label, style in (("bfly_coupled.txt", f"coupled pair (CL high): {coupled_mv:.1f} mV", "-"),
                               ("bfly_normal.txt", f"same cells, normal mode (CL low): {normal_mv:.1f} mV", "--")):
        (x1, y1), (x2, y2) = butterfly(folder / file)
        line, = ax.plot(x1, y1, style, lw=1.4, label=label)
        ax.plot(x2, y2, style, lw=1.4, color=line.get_color())
    ax.set_xlabel("BL-side node (V)")
    ax.set_ylabel("BLB-side node (V)")
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    _title(ax, f"Read butterfly, tt, 27 C, 1.2 V: ratio {ratio:.3f}", "rsnm_tt", VIEW_CELL)
    fig.tight_layout()
    return fig


def draw_butterfly_normal(plt):
    base = OUT / "rsnm_normal_tt" / "spec" / "rsnm_normal"
    folders = sorted(base.iterdir()) if base.is_dir() else []
    if len(folders) != 1:
        raise PlotError(f"{base}: expected one run, found {len(folders)}: "
                        "run `python3 scripts/plots.py run` first")
    folder = folders[0]
    log = figures(folder / "post.log")
    fig, ax = plt.subplots(figsize=(5.2, 5.6), dpi=110)
    for vddn, end in ((1.62, "lo"), (1.98, "hi")):
        (mv,) = need(log, [f"snm_normal_{end}_mv"], folder)
        (x1, y1), (x2, y2) = butterfly(folder / f"bfly_normal_{end}.txt")
        line, = ax.plot(x1, y1, lw=1.4, label=f"vddn {vddn:.2f} V: {mv:.1f} mV")
        ax.plot(x2, y2, lw=1.4, color=line.get_color())
    ax.set_xlabel("BL-side node (V)")
    ax.set_ylabel("BLB-side node (V)")
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    _title(ax, "Read butterfly of one cell in normal mode, tt, 27 C", "rsnm_normal_tt",
           VIEW_CELL)
    fig.tight_layout()
    return fig


def access_points():
    """(vdd, rising-Q ns, falling-Q ns, read_ok) of each run of the sweep, by vdd."""
    points = []
    for vdd, folder in point_folders("access_ss_cold", "access", "vdd").items():
        rise, fall, ok = need(figures(folder / "post.log"),
                              ["edge6_t_access_ns", "edge8_t_access_ns", "read_ok"], folder)
        points.append((vdd, rise, fall, ok))
    return points


def draw_access(plt):
    points = access_points()
    vdd = np.array([p[0] for p in points])
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=110)
    ax.plot(vdd, [p[1] for p in points], "o-", label="every Q rising (edge 6)")
    ax.plot(vdd, [p[2] for p in points], "s--", label="every Q falling (edge 8)")
    for v, rise, fall, ok in points:
        if ok != 1:
            ax.annotate("read wrong", (v, max(rise, fall)), fontsize=7, color="red")
    ax.plot([1.14], [20], "rv", label="limit at 1.14 V: 20 ns")
    ax.axvspan(1.14, 1.26, color="0.9", label="coupling-mode rail")
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("CLK at 50% to last Q within 10% of its rail (ns)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    _title(ax, "Coupling-mode read access against the rail, ss, 0 C, pair 7 of the drawn column",
           "access_ss_cold", VIEW)
    fig.tight_layout()
    return fig


def standby_points():
    """(temp, total, array, decoder, control, slices) in uA of each run, by temperature."""
    names = ["i_standby_ua", "i_array_ua", "i_decoder_ua", "i_control_ua", "i_slices_ua"]
    points = []
    for temp, folder in point_folders("standby_ff", "standby", "temp").items():
        points.append((temp, *need(figures(folder / "run.log"), names, folder)))
    return points


def draw_standby(plt):
    points = standby_points()
    temp = [p[0] for p in points]
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=110)
    for k, label, style in ((1, "macro (sum)", "o-"), (2, "array", "s--"), (3, "decoder and timing chain", "^--"),
                            (4, "control", "v--"), (5, "slices", "d--")):
        ax.semilogy(temp, [p[k] * 1e3 for p in points], style, label=label)
    ax.axhline(1000, color="red", lw=1, label="limit at 70 C: 1 uA")
    ax.axhline(300, color="orange", lw=1, ls=":", label="stretch at 70 C: 300 nA")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("standby current (nA)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    _title(ax, "Macro standby current, coupling mode, clock stopped, ff, 1.26 V", "standby_ff", SCHEMATIC)
    fig.tight_layout()
    return fig


PICTURES = {
    "butterfly_coupled.png": draw_butterfly_coupled,
    "butterfly_normal.png": draw_butterfly_normal,
    "access_vs_vdd.png": draw_access,
    "standby_vs_temp.png": draw_standby,
}


def draw(names):
    plt = _pyplot()
    IMG.mkdir(parents=True, exist_ok=True)
    for name in names:
        fig = PICTURES[name](plt)
        fig.savefig(IMG / name)
        plt.close(fig)
        print("wrote", IMG.relative_to(ROOT) / name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=["run", "draw"])
    parser.add_argument("names", nargs="*", help="runs (run) or pictures (draw); default all")
    args = parser.parse_args(argv)
    table = RUNS if args.step == "run" else PICTURES
    names = args.names or list(table)
    unknown = [n for n in names if n not in table]
    if unknown:
        parser.error(f"unknown {args.step} name: {', '.join(unknown)}")
    try:
        (run if args.step == "run" else draw)(names)
    except PlotError as exc:
        print(f"plots.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
