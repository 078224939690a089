"""Tests of the readers behind the datasheet plots (scripts/plots.py): the
figures a bench printed, the sweep's run folders, and a failed run."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def test_figures_reads_name_equals_number_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: a line of words\nedge6_t_access_ns = 18.0771\nread_ok = 1\n"
                   "i_standby_ua = 9.2e-02\nvsvdd#branch    0.05\n")
    found = plots.figures(log)
    assert found == {"edge6_t_access_ns": 18.0771, "read_ok": 1.0, "i_standby_ua": 0.092}


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.figures(tmp_path / "post.log")
    with pytest.raises(plots.PlotError, match="no edge8_t_access_ns"):
        plots.need({"edge6_t_access_ns": 1.0}, ["edge6_t_access_ns", "edge8_t_access_ns"], "run")


def make_sweep(root, name, bench, folders):
    for folder, text in folders.items():
        path = root / name / "spec" / bench / folder
        path.mkdir(parents=True)
        (path / "post.log").write_text(text)


def test_access_points_by_rail_both_edges_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    make_sweep(tmp_path, "access_ss_cold", "access", {
        "ss_cold_vdd_1.2": "edge6_t_access_ns = 13.5\nedge8_t_access_ns = 11.0\nread_ok = 1\n",
        "ss_cold_vdd_1.07": "edge6_t_access_ns = 31.2\nedge8_t_access_ns = 26.2\nread_ok = 0\n"})
    assert plots.access_points() == [(1.07, 31.2, 26.2, 0.0), (1.2, 13.5, 11.0, 1.0)]


def test_a_folder_outside_the_sweep_or_an_empty_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    make_sweep(tmp_path, "access_ss_cold", "access", {"ss_cold": "read_ok = 1\n"})
    with pytest.raises(plots.PlotError, match="not a run at a vdd"):
        plots.access_points()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.standby_points()


def test_butterfly_mirrors_the_second_curve(tmp_path):
    path = tmp_path / "bfly.txt"
    path.write_text("0.0 1.2 0.0 1.1\n0.6 0.5 0.6 0.4\n1.2 0.1 1.2 0.2\n")
    (x1, y1), (x2, y2) = plots.butterfly(path)
    assert list(x1) == [0.0, 0.6, 1.2] and list(y1) == [1.2, 0.5, 0.1]
    assert list(x2) == [1.1, 0.4, 0.2] and list(y2) == [0.0, 0.6, 1.2]
    path.write_text("0.0 1.2 0.0\n")
    with pytest.raises(plots.PlotError):
        plots.butterfly(path)
