"""Figures of one run of the stock OpenROAD flow on eggtwin_bist.

Reads the flow's own outputs under its WORK_HOME (flow/flow.sh runs it in
build/flow) and prints, one "name = number" a line:

  period_ns           the clock period of the flow's final SDC (6_final.sdc)
  setup_slack_ns      worst setup slack after the flow, over its corners
  hold_slack_ns       worst hold slack after the flow, over its corners
                      (both from the final report's metrics, 6_report.json)
  route_drc_errors    DRC errors left by the detailed router (5_2_route.json)
  antenna_nets        nets that break the antenna rule after detailed routing
  route_violations    the sum of the two above
  drv_violations      slew, capacitance and fanout violations after the flow

It refuses (exit 1, no figure printed) when a report is missing or garbled,
when the final SDC lacks the 5 % derate (late 1.05, early 0.95) or has other
than one clock, or when the final report was not timed with both the slow
(ss_100C_1v60) and the fast (ff_n40C_1v95) library.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DERATE = {"late": 1.05, "early": 0.95}


class FlowReportError(Exception):
    pass


def _read(path):
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text()


def _metric(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is not a finite number: {value!r}")
    return float(value)


def _json(path):
    try:
        return json.loads(_read(path))
    except json.JSONDecodeError as err:
        raise FlowReportError(f"{path}: not JSON ({err})") from err


def period_ns(sdc_text, path):
    clocks = re.findall(r"^\s*create_clock\b.*$", sdc_text, flags=re.M)
    if len(clocks) != 1:
        raise FlowReportError(f"{path}: {len(clocks)} create_clock lines, expected one")
    m = re.search(r"-period\s+([-+0-9.eE]+)", clocks[0])
    if not m:
        raise FlowReportError(f"{path}: create_clock without -period")
    try:
        value = float(m.group(1))
    except ValueError as err:
        raise FlowReportError(f"{path}: period {m.group(1)!r} is not a number") from err
    if not value > 0:
        raise FlowReportError(f"{path}: period {value} is not positive")
    return value


def check_derate(sdc_text, path):
    for kind, factor in DERATE.items():
        found = [float(v) for v in re.findall(
            rf"^\s*set_timing_derate\s+-{kind}\s+([0-9.]+)\s*$", sdc_text, flags=re.M)]
        if not any(abs(v - factor) < 1e-6 for v in found):
            raise FlowReportError(f"{path}: no set_timing_derate -{kind} {factor}")


def check_corners(log_text, path):
    for corner, lib in CORNER_LIBS.items():
        if not re.search(rf"read_liberty\s+-corner\s+{corner}\s+\S*{re.escape(lib)}", log_text):
            raise FlowReportError(f"{path}: corner {corner} not read with {lib}")


def figures(work, design="eggtwin_bist", variant="base"):
    work = Path(work)
    results = work / "results" / PLATFORM / design / variant
    logs = work / "logs" / PLATFORM / design / variant
    sdc_path = results / "6_final.sdc"
    sdc = _read(sdc_path)
    check_derate(sdc, sdc_path)
    check_corners(_read(logs / "6_report.log"), logs / "6_report.log")
    fin_path = logs / "6_report.json"
    fin = _json(fin_path)
    route_path = logs / "5_2_route.json"
    route = _json(route_path)
    drc = _metric(route, "detailedroute__route__drc_errors", route_path)
    ant = _metric(route, "detailedroute__antenna__violating__nets", route_path)
    drv = sum(_metric(fin, f"finish__timing__drv__{k}", fin_path)
              for k in ("max_slew", "max_cap", "max_fanout"))
    return {
        "period_ns": period_ns(sdc, sdc_path),
        "setup_slack_ns": _metric(fin, "finish__timing__setup__ws", fin_path),
        "hold_slack_ns": _metric(fin, "finish__timing__hold__ws", fin_path),
        "route_drc_errors": int(drc),
        "antenna_nets": int(ant),
        "route_violations": int(drc + ant),
        "drv_violations": int(drv),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figs = figures(args.work)
    except FlowReportError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
