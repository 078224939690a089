#!/usr/bin/env python3
"""Writes the results table of the sign-off (docs/results.md) from its values.

    python3 scripts/datasheet.py [--results docs/results.md] [--datasheet docs/datasheet.md] \\
        --source build/signoff/eggtwin signoff/eggtwin.toml "LABEL" \\
        --source build/signoff/column signoff/column.toml "LABEL"

Each source is a run folder that `signoff run` or `signoff sim` left
(SOURCE/spec/values.csv: every figure of every row at every corner and point;
SOURCE/spec/table.md: each row's limit and status; SOURCE/netlists/: the
netlists simulated), the configuration that made it (for each row's words,
read with the files it includes), and a label that names the run (the command
and the commit). The results file is written whole: a header that says that
this script generated it, by what command and from which runs, then one line
for every row at every corner and point. The datasheet carries the main
figures and names the results file instead of repeating it: the datasheet
must name the results file (its path from the datasheet's folder) and hold
no generated block of its own (the markers of the former block,
'<!-- results: begin -->' and '<!-- results: end -->').

The view of each figure: 'extracted' where signoff simulated the drawn
layouts (values.csv says layout or configured, or a run of kind models whose
netlists/ holds extracted netlists of drawn cells beside schematic ones, which
values.csv calls schematic); 'schematic' where every cell was a schematic;
'layout' for a cell's area; 'command' for a figure printed by a command bench
(the model, the logic), whose view is that command's own.

A missing or unreadable file, a garbled line of values.csv, a row that the
configuration does not hold, a row without its line in table.md, or a
datasheet that does not name the results file or still holds a generated
block fail (exit 2) and leave the results file unchanged.
"""

import argparse
import csv
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

#: the markers of the block that the datasheet once held; it must hold none now
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
RESULTS = "docs/results.md"
DATASHEET = "docs/datasheet.md"
VIEWS = {"schematic", "configured", "layout"}


class DatasheetError(ValueError):
    """An input cannot be read as the sign-off's output."""


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror or exc}") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path} is not a text file") from None


def load_config(path, seen=None):
    """The configuration's [[spec]] rows and [[bench]] entries, with those of
    the files it includes. Returns (rows {name: spec}, benches {name: bench})."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise DatasheetError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    rows, benches = {}, {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        # paths in a configuration are relative to the project's root, where
        # this script runs (as signoff does)
        more_rows, more_benches = load_config(Path(include), seen)
        rows.update(more_rows)
        benches.update(more_benches)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{path}: a [[spec]] without name or figure")
        rows[spec["name"]] = spec
    for bench in data.get("bench", []):
        benches[bench.get("name")] = bench
    return rows, benches


def read_values(path):
    """[(row, where, value, unit, netlist)] of a values.csv, in its order."""
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: not the header 'row,where,value,unit,netlist'")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not re.fullmatch(r"[A-Za-z_]\w*", row):
            raise DatasheetError(f"{path}:{number}: {row!r} is no row name")
        if not where:
            raise DatasheetError(f"{path}:{number}: no corner")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: {value!r} is not a finite number")
        if netlist not in VIEWS:
            raise DatasheetError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(sorted(VIEWS))}")
        values.append((row, where, number_value, unit, netlist))
    return values


def read_table(path):
    """{about: (limit, status)} of a table.md."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{path}:1: not the sign-off's table of rows")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected 8")
        table[cells[0]] = (cells[1], cells[7])
    return table


def drawn_cells(folder):
    """The cells that a run simulated from their extracted layouts: the files
    of its netlists/ folder that are not schematics (nor the kit's)."""
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise DatasheetError(f"{netlists} is missing")
    return sorted(p.name[:-len(".spice")] for p in netlists.glob("*.spice") if ".schematic." not in p.name)


def view_of(spec, benches, netlist, extracted):
    figure = spec["figure"]
    bench = figure.split(".", 1)[0]
    if figure.endswith((".area_um2", ".width_um", ".height_um")) and bench not in benches:
        return "layout"
    if bench in benches and "command" in benches[bench] and "deck" not in benches[bench]:
        return f"command ({bench})"
    if netlist in ("layout", "configured") or (netlist == "schematic" and extracted):
        return "extracted (" + ", ".join(extracted) + "; other cells schematic)" if extracted else "extracted"
    return "schematic"


def format_value(value):
    return f"{value:.5g}"


def command(sources, results=RESULTS, datasheet=DATASHEET):
    """The command line that writes these results, from the project's root."""
    words = ["python3 scripts/datasheet.py"]
    if results != RESULTS:
        words.append("--results " + shlex.quote(str(results)))
    if datasheet != DATASHEET:
        words.append("--datasheet " + shlex.quote(str(datasheet)))
    words += ["--source " + " ".join(shlex.quote(str(part)) for part in source) for source in sources]
    return " \\\n      ".join(words)


def table(sources):
    """(runs, lines): a line naming each run, and the table's lines, for
    [(folder, config, label)]."""
    runs, rows_out = [], []
    for number, (folder, config, label) in enumerate(sources, 1):
        folder = Path(folder)
        runs.append(f"- run {number}: {label} (`{folder}/spec/values.csv`, configuration `{config}`)")
        run = f"run {number}"
        rows, benches = load_config(config)
        values = read_values(folder / "spec" / "values.csv")
        table = read_table(folder / "spec" / "table.md")
        extracted = drawn_cells(folder)
        seen = []
        for row, where, value, unit, netlist in values:
            if row not in rows:
                raise DatasheetError(f"{folder}/spec/values.csv: row {row} is not in {config}")
            spec = rows[row]
            about = spec.get("about") or row
            if about not in table:
                raise DatasheetError(f"{folder}/spec/table.md: no line for row {row} ({about!r})")
            limit, status = table[about]
            seen.append(row)
            rows_out.append((row, about + (" (stretch)" if spec.get("stretch") else ""), limit or "reported", where,
                             format_value(value), unit, view_of(spec, benches, netlist, extracted), status, run))
        for about, (limit, status) in table.items():
            names = [name for name, spec in rows.items() if (spec.get("about") or name) == about]
            if names and names[0] not in seen:
                rows_out.append((names[0], about, limit or "reported", "", "", rows[names[0]].get("unit", ""),
                                 "", status or "not measured", run))
    lines = ["| row | what | limit | corner and point | value | unit | view | row's status | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for line in rows_out:
        lines.append("| " + " | ".join(str(cell).replace("|", r"\|") for cell in line) + " |")
    return runs, lines


def header(sources, runs, results_path=RESULTS, datasheet=DATASHEET):
    """The results file's lines above its table."""
    return ["# Eggtwin: results of the sign-off at every corner and point", "",
            "Generated by scripts/datasheet.py from the sign-off's values; do not edit this file by hand.",
            "Command, from the project's root:", "",
            "    " + command(sources, results_path, datasheet), "",
            "Runs:"] + runs + ["",
            "A row's status is the one that the sign-off gave it (for a configuration of kind models",
            "signoff says \"met on the schematic\" whatever netlists a row simulated); the view says which",
            "netlists each row's run simulated. The datasheet carries the main figures and names this file.", ""]


def results(sources, results_path=RESULTS, datasheet=DATASHEET):
    """The whole results file for [(folder, config, label)]."""
    runs, lines = table(sources)
    return "\n".join(header(sources, runs, results_path, datasheet) + lines) + "\n"


def check_datasheet(text, results_path, datasheet_path):
    """The datasheet names the results file and repeats no generated block."""
    if BEGIN in text or END in text:
        raise DatasheetError(f"{datasheet_path} still holds a generated results block ('{BEGIN}'): "
                             f"the table belongs in {results_path} alone")
    name = Path(os.path.relpath(results_path, Path(datasheet_path).parent)).as_posix()
    if name not in text:
        raise DatasheetError(f"{datasheet_path} does not name the results file {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", default=RESULTS, help="the results file to write (default %(default)s)")
    parser.add_argument("--datasheet", default=DATASHEET,
                        help="the datasheet that must name the results file (default %(default)s)")
    parser.add_argument("--source", nargs=3, action="append", required=True, metavar=("FOLDER", "CONFIG", "LABEL"))
    args = parser.parse_args(argv)
    try:
        check_datasheet(read_text(args.datasheet), args.results, args.datasheet)
        text = results(args.source, args.results, args.datasheet)
    except DatasheetError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    Path(args.results).write_text(text, encoding="utf-8")
    print(f"wrote {args.results}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
