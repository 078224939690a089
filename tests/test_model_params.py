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


T = np.linspace(0, 300e-9, 30001)
EDGES = (40e-9, 90e-9, 200e-9)


def path_waves(stage=(2.7e-9, 0.8e-9, 1.1e-9), wl_before_wld=0.05e-9, slow=(1.0, 2.0, 8.0), low_sae=True,
               rates=(0.15, 0.06, 0.01)):
    """Three reads at vdd, 0.85 vdd, 0.7 vdd; each stage time scaled by slow.
    The data lines: DLB of slice b falls linearly at rates[k] * (1 - 0.1 b)
    V/ns from the segment's rise (slice 3 the slowest), DL stays at the rail."""
    rails = (VDD, 0.85 * VDD, 0.7 * VDD)
    vdd = np.where(T < 75e-9, rails[0], np.where(T < 180e-9, rails[1], rails[2]))
    clk = np.zeros_like(T)
    wlen, wld, wl, sae = (np.zeros_like(T) for _ in range(4))
    dlb = [vdd.copy() for _ in range(4)]
    bounds = (10e-9, 25e-9), (40e-9, 70e-9), (90e-9, 175e-9), (200e-9, 1.0)
    for rise, fall in bounds:
        clk += np.where((T > rise) & (T < fall), 1.0, 0.0)
    clk = clk * vdd
    for k, (edge, m) in enumerate(zip(EDGES, slow)):
        end = (EDGES + (1.0,))[k + 1] - 1e-9
        t1 = edge + stage[0] * m
        t2 = t1 + stage[1] * m
        t3 = t2 + stage[2] * m
        win = (T >= edge) & (T < end)
        wlen += np.where(win & (T >= t1), vdd, 0.0)
        wld += np.where(win & (T >= t2), vdd, 0.0)
        wl += np.where(win & (T >= t2 - wl_before_wld * m), vdd, 0.0)
        if k < 2 or low_sae:
            sae += np.where(win & (T >= t3), vdd, 0.0)
        t_wl = t2 - wl_before_wld * m
        for b in range(4):
            fall = np.clip((T - t_wl) * 1e9, 0.0, None) * rates[k] * (1 - 0.1 * b)
            dlb[b] = np.where(win, vdd - np.minimum(fall, vdd), dlb[b])
    lines = []
    for b in range(4):
        lines += [vdd.copy(), dlb[b]]
    return [vdd, clk, wlen, wld, wl, sae] + lines


def test_path_times_known_answer_three_rails():
    out = mp.path_times(T, *path_waves())
    assert [rail for rail, _ in out] == pytest.approx([1.2, 1.02, 0.84], abs=1e-6)
    for (rail, st), m in zip(out, (1.0, 2.0, 8.0)):
        assert st["t_clk_wlen"] == pytest.approx(2.7 * m, abs=0.02)
        assert st["t_segment"] == pytest.approx(0.8 * m, abs=0.02)
        assert st["t_chain"] == pytest.approx(1.1 * m, abs=0.02)
        assert st["t_window"] == pytest.approx(1.15 * m, abs=0.03)
    # the least split at SAE is slice 3's, 0.7 of slice 0's
    for (rail, st), r in zip(out, (0.15, 0.06, 0.01)):
        assert st["split_sae"] == pytest.approx(0.7 * r * st["t_window"], rel=0.03)


def test_path_without_the_data_lines_fails():
    with pytest.raises(mp.ParamError):
        mp.path_times(T, *path_waves()[:6])


def test_path_lowest_read_missing_is_marked():
    out = mp.path_times(T, *path_waves(low_sae=False))
    assert out[2][1] is None and out[1][1] is not None


def test_path_window_closed_before_the_segment_is_a_figure():
    # the addressed segment rises 0.4 ns after SAE: a negative window, no error
    out = mp.path_times(T, *path_waves(wl_before_wld=-1.5e-9))
    assert out[0][1]["t_window"] == pytest.approx(-0.4, abs=0.03)


def test_path_segment_that_never_rises_closes_the_window():
    # the addressed segment stays low: the window is SAE less the cycle's end
    waves = path_waves()
    waves[4] = np.zeros_like(T)
    out = mp.path_times(T, *waves)
    assert out[0][1]["t_window"] == pytest.approx((40e-9 + 4.6e-9 - 90e-9) * 1e9, abs=0.03)


def test_path_times_out_of_order_fails():
    with pytest.raises(mp.ParamError):
        mp.path_times(T, *path_waves(stage=(2.7e-9, -0.5e-9, 1.1e-9)))


def cell_waves(rates=(1.0, 0.4, 0.1), lags=(0.25, 0.5, 2.0), writes=((0.4, 1.9), (0.9, 6.5), (4.0, None))):
    """The cell section's waves: each block's read follows the model's law
    after the segment's half rail; Q14 - QB14 changes sign at the write times
    after the segments' half rail (None: no flip)."""
    rails = (VDD, 0.85 * VDD, 0.7 * VDD)
    vc = np.where(T < 93e-9, rails[0], np.where(T < 193e-9, rails[1], rails[2]))
    wl = np.zeros_like(T)
    dlb = vc.copy()
    q = vc.copy()
    for k, start in enumerate(mp.CELL_BLOCKS):
        r, v = rates[k], rails[k]
        for begin, end in ((6e-9, 30e-9), (37e-9, 57e-9), (64e-9, 84e-9)):
            wl += np.where((T >= start + begin) & (T < start + end), v, 0.0)
        t = (T - start - 6e-9) * 1e9 - lags[k]
        read = (T >= start) & (T < start + 32e-9)
        dlb = np.where(read & (t > 0), v - v * (1 - np.exp(-r * np.clip(t, 0, None) / v)), dlb)
        w0, w1 = writes[k]
        t0, t1 = start + 37e-9 + w0 * 1e-9, start + 64e-9 + (w1 if w1 is not None else 100) * 1e-9
        blk = (T >= start) & (T < start + 100e-9)
        q = np.where(blk, np.where((T >= t0) & (T < start + 64e-9), 0.0, v), q)
        q = np.where(blk & (T >= start + 64e-9) & (T < t1), 0.0, q)
    qb = vc - q
    return [vc, wl, vc.copy(), dlb, q, qb]


def test_cell_blocks_known_answer():
    out = mp.cell_blocks(T, *cell_waves())
    for (rail, rate, lag, t_write), r, g, w in zip(out, (1.0, 0.4, 0.1), (0.25, 0.5, 2.0), (1.9, 6.5)):
        assert rate == pytest.approx(r, rel=0.02)
        assert lag == pytest.approx(g, abs=0.03)
        assert t_write == pytest.approx(w, abs=0.03)
    # the write of 1 at 0.7 vdd never flips: that rail's write fails
    assert out[2][3] is None


def test_cell_blocks_missing_read_at_vdd_fails():
    waves = cell_waves()
    waves[3] = waves[2].copy()  # DLB never falls
    with pytest.raises(mp.ParamError):
        mp.cell_blocks(T, *waves)


def test_law_known_answer_both_orders():
    rails = (1.2, 1.02, 0.84)
    vals = [2.0 * (v / 1.2) ** -3 for v in rails[:2]] + [2.0 * (1.02 / 1.2) ** -3 * (0.84 / 1.02) ** -9]
    assert mp.law_exponent(1.2, vals[0], 1.02, vals[1]) == pytest.approx(-3.0)
    assert mp.law_exponent(1.02, vals[1], 1.2, vals[0]) == pytest.approx(-3.0)
    assert mp.over_rail(rails, vals, 1.1) == pytest.approx(2.0 * (1.1 / 1.2) ** -3)
    assert mp.over_rail(rails, vals, 0.9) == pytest.approx(vals[1] * (0.9 / 1.02) ** -9)
    # carried on below the lowest rail with the lower pair's exponent
    assert mp.carry(rails, (vals[0], vals[1], None))[2] == pytest.approx(vals[1] * (0.84 / 1.02) ** -3)


def test_carry_missing_upper_value_fails():
    with pytest.raises(mp.ParamError):
        mp.carry((1.2, 1.02, 0.84), (1.0, None, None))


def test_rate_and_lag_known_answer():
    for rail, rate, lag in ((1.2, 1.0, 0.25), (0.84, 0.4, 0.5)):
        t1, t2 = (lag - rail * math.log(1 - s / rail) / rate for s in mp.SPLIT_MARKS)
        r, g = mp.rate_and_lag(rail, t1, t2)
        assert r == pytest.approx(rate, rel=1e-6)
        assert g == pytest.approx(lag, abs=1e-6)


def test_open_time_reaches_the_split():
    # the law at rate r over t_open gives back the split
    for rail, rate, split in ((1.14, 0.27, 0.146), (0.97, 0.075, 0.17)):
        t_open = mp.open_time(rail, rate, split)
        assert mp.split_at_sae_mv(rail, rate, t_open) == pytest.approx(split * 1e3, rel=1e-9)
    # no split (the segment rises after SAE): no open time
    assert mp.open_time(1.14, 0.27, 0.0) is None
    assert mp.open_time(1.14, 0.27, -0.002) is None
    with pytest.raises(mp.ParamError):
        mp.open_time(1.14, 0.27, 1.2)


def test_rate_and_lag_swapped_times_fail():
    with pytest.raises(mp.ParamError):
        mp.rate_and_lag(1.2, 0.8, 0.4)


def test_hold_rail_known_answers():
    # a line from 200 mV at 0.7 V, 100 mV at 0.5 V: zero at 0.3 V
    assert mp.hold_rail([(0.7, 200.0), (0.5, 100.0), (0.3, 0.0)]) == (pytest.approx(0.3), False)
    # the line through the two lowest positive rails, bounded by the zero rail
    assert mp.hold_rail([(0.7, 200.0), (0.5, 87.0), (0.4, 20.0), (0.3, 0.0)])[0] == \
        pytest.approx(0.4 - 20.0 * 0.1 / 67.0)
    # positive at every rail: the line carried below them, said so
    v, below = mp.hold_rail([(0.7, 300.0), (0.5, 200.0), (0.3, 100.0)])
    assert v == pytest.approx(0.1) and below
    # the same margins in the other order of the lowest two would not fall: no line
    v, below = mp.hold_rail([(0.7, 300.0), (0.5, 100.0), (0.3, 200.0)])
    assert v == pytest.approx(0.3) and below
    assert mp.hold_rail([(0.7, 0.0), (0.5, 0.0), (0.3, 0.0)]) == (0.7, False)


def test_hold_rail_bounded_by_the_zero_rail():
    # the line would reach 0 at 0.2 V, but the margin is already 0 at 0.35 V
    v, below = mp.hold_rail([(0.7, 250.0), (0.5, 150.0), (0.4, 100.0), (0.35, 0.0)])
    assert v == pytest.approx(0.35) and not below


def test_standby_known_answer_and_failures(tmp_path):
    f = tmp_path / "standby.txt"
    f.write_text("ip = -1e-9\niwa = -1e-12\niwd0 = -2e-12\niwdn = -1e-12\nico = -1e-10\n"
                 "isl = -2e-10\nvq = 1.19\nvqb = 1e-9\n")
    want = (1e-9 + 64e-12 + 2e-12 + 15e-12 + 16e-10 + 8e-10) * 1e6
    assert mp.standby_ua(str(f), VDD) == pytest.approx(want, rel=1e-9)
    # a factor of 2 in the column count would show
    assert abs(mp.standby_ua(str(f), VDD) - want) < 0.1 * 16e-10 * 1e6
    f.write_text(f.read_text().replace("vq = 1.19", "vq = 0.3"))
    with pytest.raises(mp.ParamError):
        mp.standby_ua(str(f), VDD)
    f.write_text("ip = -1e-9\nico = garbled\n")
    with pytest.raises(mp.ParamError):
        mp.standby_ua(str(f), VDD)
    with pytest.raises(mp.ParamError):
        mp.standby_ua(str(tmp_path / "none.txt"), VDD)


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
        mp.params(VDD, str(tmp_path / "none.txt"), str(tmp_path / "c"), str(tmp_path / "s"),
                  str(tmp_path / "b"), [str(tmp_path / "h")] * 3)


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "path.txt"
    bad.write_text("1 2 3\nx y z\n")
    with pytest.raises(mp.ParamError):
        mp.params(VDD, str(bad), str(bad), str(bad), str(bad), [str(bad)] * 3)


def test_agree_known_answer_both_orders(tmp_path):
    assert model_agree.err_pct(10.0, 8.0) == pytest.approx(25.0)
    assert model_agree.err_pct(8.0, 10.0) == pytest.approx(20.0)
    m, s = tmp_path / "m", tmp_path / "s"
    m.write_text("access_ns = 9.0\nsplit_mv = 180\nread_ok = 1\n")
    s.write_text("t_access_ns = 10.0\nread_ok = 1\nsplit_mv = 150\n")
    out = model_agree.agree(str(m), str(s))
    assert out["access_err_pct"] == pytest.approx(10.0)
    assert out["spice_access_ns"] == pytest.approx(10.0)
    assert out["split_mv"] == pytest.approx(180.0)
    assert out["spice_split_mv"] == pytest.approx(150.0)
    assert out["split_err_pct"] == pytest.approx(20.0)
    # a nil split of the model's is 100 % off
    m.write_text("access_ns = 9.0\nsplit_mv = 0\nread_ok = 1\n")
    assert model_agree.agree(str(m), str(s))["split_err_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("model_text, spice_text", [
    ("access_ns = 9.0\nsplit_mv = 700\nread_ok = 0\n", "t_access_ns = 10.0\nread_ok = 1\nsplit_mv = 150\n"),
    ("access_ns = 9.0\nsplit_mv = 700\nread_ok = 1\n", "read_ok = 0\nsplit_mv = 150\n"),
    ("access_ns = nine\nsplit_mv = 700\nread_ok = 1\n", "t_access_ns = 10.0\nread_ok = 1\nsplit_mv = 150\n"),
    ("split_mv = 700\nread_ok = 1\n", "t_access_ns = 10.0\nread_ok = 1\nsplit_mv = 150\n"),
    # the transistors' split missing (SAE did not rise), or on the wrong side
    ("access_ns = 9.0\nsplit_mv = 700\nread_ok = 1\n", "t_access_ns = 10.0\nread_ok = 1\n"),
    ("access_ns = 9.0\nsplit_mv = 700\nread_ok = 1\n", "t_access_ns = 10.0\nread_ok = 1\nsplit_mv = -3\n"),
    # a negative split of the model's
    ("access_ns = 9.0\nsplit_mv = -1\nread_ok = 1\n", "t_access_ns = 10.0\nread_ok = 1\nsplit_mv = 150\n"),
])
def test_agree_bad_input_fails(tmp_path, model_text, spice_text):
    m, s = tmp_path / "m", tmp_path / "s"
    m.write_text(model_text)
    s.write_text(spice_text)
    with pytest.raises(model_agree.AgreeError):
        model_agree.agree(str(m), str(s))
    assert model_agree.main([str(m), str(tmp_path / "missing")]) == 1


PARAMS = {"v_ref_v": 1.2, "v_mid_v": 1.02, "v_low_v": 0.84,
          "t_clk_wlen_ns": 2.7, "t_clk_wlen_mid_ns": 5.4, "t_clk_wlen_low_ns": 27.0,
          "t_segment_ns": 0.8, "t_segment_mid_ns": 1.6, "t_segment_low_ns": 8.0,
          "t_chain_ns": 1.1, "t_chain_mid_ns": 2.2, "t_chain_low_ns": 11.0,
          "t_open_ns": 0.95, "t_open_mid_ns": 1.9, "t_open_low_ns": 9.5,
          "rate_v_per_ns": 1.0, "rate_mid_v_per_ns": 0.4, "rate_low_v_per_ns": 0.1,
          "t_write_ns": 0.4, "t_write_mid_ns": 0.9, "t_write_low_ns": 4.0,
          "t_sa_ns": 2.8, "t_out_ns": 0.2, "sa_need_mv": 40, "v_read_fail_v": 0, "v_write_fail_v": 0,
          "hold_mv": 200, "v_hold_v": 0.37, "standby_ua": 0.0034}


def run_model(tmp_path, params, tb="benches/model/model_tb.sv", vdd=1.2):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    f = tmp_path / "p.txt"
    f.write_text("".join(f"{k} {v}\n" for k, v in params.items()))
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), os.path.join(ROOT, tb),
                    os.path.join(ROOT, "model/eggtwin.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(exe), f"+params={f}", f"+vdd={vdd}"], capture_output=True, text=True)


def figures(out):
    return dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)


def test_model_access_is_the_sum_of_the_stages(tmp_path):
    out = run_model(tmp_path, PARAMS)
    assert out.returncode == 0, out.stdout + out.stderr
    figs = figures(out)
    assert float(figs["access_ns"]) == pytest.approx(2.7 + 0.8 + 1.1 + 2.8 + 0.2, abs=0.002)
    want = 1200 * (1 - math.exp(-1.0 * 0.95 / 1.2))
    assert float(figs["split_mv"]) == pytest.approx(want, rel=1e-4)
    assert figs["read_ok"] == "1"
    assert figs["rail_check"] == "1"
    assert float(figs["hold_rail_v"]) == pytest.approx(0.37)
    assert float(figs["standby_ua"]) == pytest.approx(0.0034)


def test_model_rails_follow_the_law(tmp_path):
    figs = figures(run_model(tmp_path, PARAMS))
    # at 5 MHz (100 ns high) reads stop where SAE passes 100 ns: below 0.84 V,
    # on the lower pair's law of each stage (all scale as (V/0.84)^-n, n = ln 5 / ln(1.02/0.84))
    n = math.log(5.0) / math.log(1.02 / 0.84)
    v_read = 0.84 * ((27.0 + 8.0 + 11.0) / 100.0) ** (1 / n)
    assert float(figs["read_rail_v"]) == pytest.approx(v_read, abs=0.002)
    assert float(figs["write_rail_v"]) < float(figs["read_rail_v"]) + 0.05


def test_model_fails_reads_below_the_amplifiers_need(tmp_path):
    figs = figures(run_model(tmp_path, {**PARAMS, "sa_need_mv": 900}))
    assert figs["read_ok"] == "0"
    assert int(figs["read_failures"]) == 3
    assert float(figs["read_rail_v"]) > 1.2


def test_model_fails_writes_at_a_failing_rail(tmp_path):
    # the write fails at the corner's rail: the read-back gives X
    figs = figures(run_model(tmp_path, {**PARAMS, "v_write_fail_v": 1.2}))
    assert figs["read_ok"] == "0"
    # no working rail up to the corner's: the figure lies above it
    assert float(figs["write_rail_v"]) > 1.2


def test_model_loses_data_below_the_hold_rail(tmp_path):
    tb = tmp_path / "tb_hold.sv"
    tb.write_text("""`timescale 1ns / 1ps
module tb_hold;
  logic CLK = 0, CE = 0, WE = 0, CL = 1;
  logic [5:0] A = 56;
  logic [3:0] D = 4'b1010;
  wire [3:0] Q;
  real vdd = 1.2;
  eggtwin_model dut (.CLK(CLK), .CE(CE), .WE(WE), .CL(CL), .A(A), .D(D), .Q(Q), .VDD(vdd));
  initial begin
    #10 CE = 1; WE = 1;
    #10 CLK = 1;
    #50 CLK = 0; CE = 0; WE = 0;
    #10 vdd = 0.40;
    #10 $display("kept_above = %0d", dut.mem[56] === 4'b1010 && dut.mem[60] === 4'b1010);
    vdd = 0.30;
    #10 $display("lost_below = %0d", dut.mem[56] === 4'bxxxx && dut.hold_losses == 1);
    $finish;
  end
endmodule
""")
    out = run_model(tmp_path, PARAMS, tb=str(tb))
    figs = figures(out)
    assert figs["kept_above"] == "1" and figs["lost_below"] == "1", out.stdout + out.stderr


@pytest.mark.parametrize("change", [{"t_write_low_ns": None}, {"rate_v_per_ns": "1.0x"}, {"bogus": 1},
                                    {"v_low_v": 1.3}])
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
