"""Tests of scripts/words.py, the read-back count of the macro benches.

Inputs are written at run time into tmp_path in the layout of ngspice
``wrdata FILE v(clk) v(q0) v(q1) v(q2) v(q3)``. The outputs are piecewise
linear, so every value at a sample time is known exactly:

  rail 1.2 V: a 1 must lie at or above 1.08 V, a 0 at or below 0.12 V.
  Q0 rises from 0 to 1.2 V over 10-20 ns (at 19 ns: 1.08 V, inside the band;
  at 18 ns: 0.96 V, 120 mV short); Q1 stays at 1.2 V, Q2 at 0, Q3 at 0.06 V.
  So at 25 ns the word Q3..Q0 is 0011, every bit inside its band, the worst
  the 0.06 V of Q3: 60 mV inside.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "words.py"
VDD = 1.2


def wave_file(path, q0=((0, 0), (10, 0), (20, VDD), (40, VDD))):
    times = np.linspace(0, 40, 401)
    clk = np.where((times % 20) < 10, VDD, 0.0)
    q0 = np.interp(times, [t for t, _ in q0], [v for _, v in q0])
    q1 = np.full_like(times, VDD)
    q2 = np.zeros_like(times)
    q3 = np.full_like(times, 0.06)
    columns = []
    for wave in (clk, q0, q1, q2, q3):
        columns += [times * 1e-9, wave]
    np.savetxt(path, np.column_stack(columns))
    return path


def run(*args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.strip().split("\n") if " = " in line)
    return done.returncode, {k: float(v) for k, v in values.items()}, done.stderr


def expect_file(path, lines):
    path.write_text("# time rail word address\n" + "\n".join(lines) + "\n")
    return path


def test_correct_word_and_worst_margin(tmp_path):
    code, values, _ = run(wave_file(tmp_path / "w.txt"), expect_file(tmp_path / "e.txt", ["25 vdd 0011 5"]), "--vdd", VDD)
    assert code == 0
    assert values["words_ok"] == 1 and values["words_read"] == 1
    assert values["words_worst_mv"] == pytest.approx(60.0, abs=0.05)


def test_wrong_word_is_counted_and_margin_is_negative(tmp_path):
    # at 18 ns Q0 is 0.96 V: 120 mV short of the band for an expected 1
    code, values, _ = run(wave_file(tmp_path / "w.txt"), expect_file(tmp_path / "e.txt", ["18 vdd 0011 5", "25 vdd 0011 5"]), "--vdd", VDD)
    assert code == 0
    assert values["words_ok"] == 1 and values["words_read"] == 2
    assert values["words_worst_mv"] == pytest.approx(-120.0, abs=0.05)


def test_bit_order_is_q3_first(tmp_path):
    # 1100 puts the ones on Q3 and Q2, which are low: both wrong
    code, values, _ = run(wave_file(tmp_path / "w.txt"), expect_file(tmp_path / "e.txt", ["25 vdd 1100 5"]), "--vdd", VDD)
    assert values["words_ok"] == 0


def test_rail_by_name(tmp_path):
    # against a 2.4 V rail the 1.2 V bits are far outside the band
    code, values, _ = run(wave_file(tmp_path / "w.txt"), expect_file(tmp_path / "e.txt", ["25 vddn 0011 5", "25 vdd 0011 5"]),
                          "--vdd", VDD, "--vddn", 2 * VDD)
    assert values["words_ok"] == 1 and values["words_read"] == 2


@pytest.mark.parametrize("lines", [["25 vdd 0012 5"], ["25 vdd 011 5"], ["25 vddx 0011 5"], ["abc vdd 0011 5"], ["25 vdd 0011"], []])
def test_garbled_expect_fails(tmp_path, lines):
    code, values, err = run(wave_file(tmp_path / "w.txt"), expect_file(tmp_path / "e.txt", lines), "--vdd", VDD)
    assert code != 0 and not values and err.startswith("error:")


def test_sample_outside_run_fails(tmp_path):
    code, values, err = run(wave_file(tmp_path / "w.txt"), expect_file(tmp_path / "e.txt", ["45 vdd 0011 5"]), "--vdd", VDD)
    assert code != 0 and not values


def test_missing_or_garbled_waves_fail(tmp_path):
    expect = expect_file(tmp_path / "e.txt", ["25 vdd 0011 5"])
    code, values, _ = run(tmp_path / "none.txt", expect, "--vdd", VDD)
    assert code != 0 and not values
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 1 0 1 0 1 0 1\n1e-9 x 1e-9 1 1e-9 1 1e-9 1 1e-9 1\n")
    code, values, _ = run(bad, expect, "--vdd", VDD)
    assert code != 0 and not values
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    code, values, _ = run(short, expect, "--vdd", VDD)
    assert code != 0 and not values
