"""Tests of scripts/model_params.py and scripts/model_agree.py on known waves."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_agree  # noqa: E402
import model_params as mp  # noqa: E402

VDD = 1.2


def ramp(t, at, rise=True, edge=0.2e-9, vdd=VDD):
    """A 0-to-vdd (or vdd-to-0) ramp centred on time at."""
    x = np.clip((t - at) / edge + 0.5, 0.0, 1.0)
    return vdd * (x if rise else 1.0 - x)


def write(path, t, vecs):
    cols = []
    for v in vecs:
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols))


T = np.linspace(0, 60e-9, 6001)


def path_waves(wlen=42.7e-9, wld=43.5e-9, wl=43.45e-9, sae=44.6e-9):
    clk = ramp(T, 10e-9) * (T < 25e-9) + ramp(T, 40e-9) * (T > 30e-9)
    return [clk, ramp(T, wlen), ramp(T, wld), ramp(T, wl), ramp(T, sae)]


def test_path_times_known_answer():
    out = mp.path_times(T, *path_waves(), VDD)
    assert out["t_clk_wlen_ns"] == pytest.approx(2.7, abs=0.02)
    assert out["t_segment_ns"] == pytest.approx(0.8, abs=0.02)
    assert out["t_chain_ns"] == pytest.approx(1.1, abs=0.02)
    assert out["t_window_ns"] == pytest.approx(1.15, abs=0.02)


def test_path_times_out_of_order_fails():
    with pytest.raises(mp.ParamError):
        mp.path_times(T, *path_waves(wld=42.0e-9, wlen=43.0e-9), VDD)


def test_rate_and_lag_known_answer():
    for rail, rate, lag in ((1.2, 1.0, 0.25), (0.84, 0.4, 0.5)):
        t1, t2 = (lag - rail * math.log(1 - s / rail) / rate for s in mp.SPLIT_MARKS)
        r, g = mp.rate_and_lag(rail, t1, t2)
        assert r == pytest.approx(rate, rel=1e-6)
        assert g == pytest.approx(lag, abs=1e-6)


def test_rate_and_lag_swapped_times_fail():
    with pytest.raises(mp.ParamError):
        mp.rate_and_lag(1.2, 0.8, 0.4)


def test_fit_rail_known_answer_both_orders():
    pts = [(v, 2.0 * (v - 0.4) ** mp.ALPHA) for v in (1.2, 1.02, 0.84)]
    for order in (pts, pts[::-1]):
        vt, alpha = mp.fit_rail(order)
        assert vt == pytest.approx(0.4, abs=1e-3)
        assert alpha == mp.ALPHA


def test_fit_rail_rate_rising_as_rail_falls_fails():
    with pytest.raises(mp.ParamError):
        mp.fit_rail([(1.2, 0.5), (1.0, 0.6), (0.8, 0.7)])


def reads(fail_at=()):
    out = []
    for s, w in zip(mp.SENSE_SPLITS, mp.SENSE_WORDS):
        ok = s not in fail_at
        out.append((s, w, ok, 2.0 + (0.5 if w else 0.0) - s, 0.2) if ok else (s, w, False, None, None))
    return out


def test_sense_need_and_timing():
    need, t_sa, t_out = mp.sense_figures(reads(fail_at=(0.02,)), 0.3)
    assert need == pytest.approx(40.0)
    # timed at the least split at or above 0.3 V (0.5 V), the worse read (word 1)
    assert t_sa == pytest.approx(2.0)
    assert t_out == pytest.approx(0.2)


def test_sense_need_takes_a_miss_above():
    # a miss at 60 mV lifts the need above it, whatever passes below
    need, _, _ = mp.sense_figures(reads(fail_at=(0.06,)), 0.1)
    assert need == pytest.approx(80.0)


def test_sense_nothing_reads_fails():
    with pytest.raises(mp.ParamError):
        mp.sense_figures(reads(fail_at=(0.5,)), 0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(mp.ParamError):
        mp.params(VDD, str(tmp_path / "none.txt"), str(tmp_path / "c"), str(tmp_path / "s"))


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "path.txt"
    bad.write_text("1 2 3\nx y z\n")
    with pytest.raises(mp.ParamError):
        mp.params(VDD, str(bad), str(bad), str(bad))


def test_agree_known_answer_both_orders(tmp_path):
    assert model_agree.err_pct(10.0, 8.0) == pytest.approx(25.0)
    assert model_agree.err_pct(8.0, 10.0) == pytest.approx(20.0)
    m, s = tmp_path / "m", tmp_path / "s"
    m.write_text("access_ns = 9.0\nsplit_mv = 700\nread_ok = 1\n")
    s.write_text("t_access_ns = 10.0\nread_ok = 1\n")
    out = model_agree.agree(str(m), str(s))
    assert out["access_err_pct"] == pytest.approx(10.0)
    assert out["spice_access_ns"] == pytest.approx(10.0)


@pytest.mark.parametrize("model_text, spice_text", [
    ("access_ns = 9.0\nsplit_mv = 700\nread_ok = 0\n", "t_access_ns = 10.0\nread_ok = 1\n"),
    ("access_ns = 9.0\nsplit_mv = 700\nread_ok = 1\n", "read_ok = 0\n"),
    ("access_ns = nine\nsplit_mv = 700\nread_ok = 1\n", "t_access_ns = 10.0\nread_ok = 1\n"),
    ("split_mv = 700\nread_ok = 1\n", "t_access_ns = 10.0\nread_ok = 1\n"),
])
def test_agree_bad_input_fails(tmp_path, model_text, spice_text):
    m, s = tmp_path / "m", tmp_path / "s"
    m.write_text(model_text)
    s.write_text(spice_text)
    with pytest.raises(model_agree.AgreeError):
        model_agree.agree(str(m), str(s))
    assert model_agree.main([str(m), str(tmp_path / "missing")]) == 1


PARAMS = {"v_ref_v": 1.2, "t_clk_wlen_ns": 2.7, "t_segment_ns": 0.8, "t_chain_ns": 1.1,
          "t_window_ns": 1.2, "t_sa_ns": 2.8, "t_out_ns": 0.2, "sa_need_mv": 40,
          "rate_v_per_ns": 1.0, "t_lag_ns": 0.25, "vt_v": 0.4, "alpha": 1.3}


def run_model(tmp_path, params):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    f = tmp_path / "p.txt"
    f.write_text("".join(f"{k} {v}\n" for k, v in params.items()))
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), os.path.join(ROOT, "benches/model/model_tb.sv"),
                    os.path.join(ROOT, "model/eggtwin.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(exe), f"+params={f}", "+vdd=1.2"], capture_output=True, text=True)


def test_model_access_is_the_sum_of_the_stages(tmp_path):
    out = run_model(tmp_path, PARAMS)
    assert out.returncode == 0, out.stdout + out.stderr
    figs = dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)
    assert float(figs["access_ns"]) == pytest.approx(2.7 + 0.8 + 1.1 + 2.8 + 0.2, abs=0.002)
    want = 1200 * (1 - math.exp(-1.0 * (1.2 - 0.25) / 1.2))
    assert float(figs["split_mv"]) == pytest.approx(want, rel=1e-4)
    assert figs["read_ok"] == "1"


def test_model_fails_reads_below_the_amplifiers_need(tmp_path):
    out = run_model(tmp_path, {**PARAMS, "sa_need_mv": 900})
    figs = dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)
    assert figs["read_ok"] == "0"
    assert int(figs["read_failures"]) == 3


@pytest.mark.parametrize("change", [{"alpha": None}, {"alpha": "1.3x"}, {"bogus": 1}])
def test_model_refuses_a_missing_or_garbled_parameter(tmp_path, change):
    params = dict(PARAMS)
    for k, v in change.items():
        if v is None:
            params.pop(k)
        else:
            params[k] = v
    out = run_model(tmp_path, params)
    assert out.returncode != 0
    assert "eggtwin_model" in out.stdout + out.stderr
