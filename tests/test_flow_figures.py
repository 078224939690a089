"""Tests of flow/flow_figures.py, the figures of a stock OpenROAD flow run.

Each test writes a small flow work folder into tmp_path in the layout of the
flow's outputs (results/sky130hd/eggtwin_bist/base/6_final.sdc,
logs/.../6_report.json, 5_2_route.json, 6_report.log) with known values:
period 50 ns, setup slack 4.25 ns, hold slack 0.19 ns (unequal, so that a
swap shows), 3 DRC errors and 2 antenna nets after routing (5 violations).
"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

SDC = """current_design eggtwin_bist
create_clock -name clk -period 50.0000 [get_ports {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""
LOG = """read_liberty -corner slow /pdk/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast /pdk/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
"""
FINISH = {"finish__timing__setup__ws": 4.25, "finish__timing__hold__ws": 0.19,
          "finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 1,
          "finish__timing__drv__max_fanout": 0}
ROUTE = {"detailedroute__route__drc_errors": 3,
         "detailedroute__antenna__violating__nets": 2}


def work_folder(tmp_path, sdc=SDC, log=LOG, finish=FINISH, route=ROUTE):
    results = tmp_path / "results" / "sky130hd" / "eggtwin_bist" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "eggtwin_bist" / "base"
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    if sdc is not None:
        (results / "6_final.sdc").write_text(sdc)
    if log is not None:
        (logs / "6_report.log").write_text(log)
    if finish is not None:
        (logs / "6_report.json").write_text(json.dumps(finish))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)],
                          capture_output=True, text=True)


def test_known_figures(tmp_path):
    out = run(work_folder(tmp_path))
    assert out.returncode == 0, out.stderr
    lines = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert float(lines["period_ns"]) == 50.0
    assert float(lines["setup_slack_ns"]) == 4.25
    assert float(lines["hold_slack_ns"]) == 0.19
    assert int(lines["route_drc_errors"]) == 3
    assert int(lines["antenna_nets"]) == 2
    assert int(lines["route_violations"]) == 5
    assert int(lines["drv_violations"]) == 1


def test_negative_slack_kept_with_its_sign(tmp_path):
    finish = dict(FINISH, **{"finish__timing__hold__ws": -0.05})
    figs = flow_figures.figures(work_folder(tmp_path, finish=finish))
    assert figs["hold_slack_ns"] == -0.05
    assert figs["setup_slack_ns"] == 4.25


@pytest.mark.parametrize("missing", ["sdc", "log", "finish", "route"])
def test_missing_report_fails(tmp_path, missing):
    out = run(work_folder(tmp_path, **{missing: None}))
    assert out.returncode == 1
    assert out.stdout == ""


def test_garbled_metric_fails(tmp_path):
    finish = dict(FINISH, **{"finish__timing__setup__ws": "4.25 ns"})
    assert run(work_folder(tmp_path, finish=finish)).returncode == 1


def test_missing_metric_fails(tmp_path):
    route = {"detailedroute__route__drc_errors": 0}
    assert run(work_folder(tmp_path, route=route)).returncode == 1


def test_garbled_json_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "logs" / "sky130hd" / "eggtwin_bist" / "base" / "6_report.json").write_text("{")
    assert run(work).returncode == 1


@pytest.mark.parametrize("sdc", [
    SDC.replace("set_timing_derate -late 1.0500\n", ""),          # no late derate
    SDC.replace("-early 0.9500", "-early 1.0000"),                 # early derate eased
    SDC.replace("-period 50.0000", "-period -50"),                 # garbled period
    SDC + "create_clock -name clk2 -period 10 [get_ports {X}]\n",  # two clocks
])
def test_sdc_without_the_settings_fails(tmp_path, sdc):
    assert run(work_folder(tmp_path, sdc=sdc)).returncode == 1


def test_one_corner_only_fails(tmp_path):
    log = LOG.splitlines()[0] + "\n"
    assert run(work_folder(tmp_path, log=log)).returncode == 1
