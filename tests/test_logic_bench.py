"""Tests of the logic bench (benches/logic/run.sh, tb_bist.sv, tb_reset.sv).

Known answers of the bench's reference, by hand from the March C- order
{w0} {up r0 w1} {up r1 w0} {down r0 w1} {down r1 w0} {r0}, background 0000:
  normal_cf_rise_to0: aggressor 20 rises in {up r0 w1} and {down r0 w1}; the
    second, after 24 was written 1 in {down r0 w1}, clears 24, which {down r1
    w0} reads: first failure at 24 (the victim).
  normal_af: the write of 1 to 9 in {up r0 w1} also writes 13, which the same
    element reads as 0 later: 13.
  coupling_af: 33 leaks into 8 (below it); {down r0 w1} writes 1 at 33 and
    then reads 8: 8.
  normal_two_sa_low1 / _high1: a stuck 1 fails in {up r0 w1}, a stuck 0 only
    in {up r1 w0}, so the first failure is the stuck 1's address: 10 with the
    1 at 10 and the 0 at 50, and 50 with the two swapped.
The runner must exit non-zero when Icarus is missing, when a bench crashes,
and when a bench stops before its last line.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = "benches/logic/run.sh"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None,
                                  reason="the failure of a missing Icarus is its own test")


def project_copy(tmp_path):
    for folder in ("rtl", "model", "benches/logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run(cwd, env=None):
    return subprocess.run(["sh", RUNNER], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(cwd / "out"), **(env or {})))


@needs_icarus
def test_reference_known_answers(tmp_path):
    out = run(project_copy(tmp_path))
    assert out.returncode == 0, out.stderr
    expected = {"normal_cf_rise_to0": 24, "normal_af": 13, "coupling_af": 8,
                "normal_two_sa_low1": 10, "normal_two_sa_high1": 50}
    for name, addr in expected.items():
        m = re.search(rf"^\w+ {name}\s+expected DONE FAIL at (\d+) ", out.stdout, re.M)
        assert m, name
        assert int(m.group(1)) == addr, name
    assert re.search(r"^\w+ normal_clean\s+expected DONE PASS ", out.stdout, re.M)
    assert re.search(r"^bench_failures = \d+$", out.stdout, re.M)
    assert re.search(r"^reset_unknown_outputs = \d+$", out.stdout, re.M)


def test_missing_icarus_fails(tmp_path):
    work = project_copy(tmp_path)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("mkdir", "cat", "grep", "sh"):
        (bin_dir / tool).symlink_to(shutil.which(tool))
    out = run(work, env={"PATH": str(bin_dir)})
    assert out.returncode != 0
    assert "iverilog not found" in out.stderr


@needs_icarus
@pytest.mark.parametrize("body", [
    '$display("bench_failures = 0"); $fatal(1, "crash");',  # a crash
    '$display("bench_failures = 0"); $finish;',             # stops before its last line
])
def test_bench_that_does_not_finish_fails(tmp_path, body):
    work = project_copy(tmp_path)
    (work / "benches/logic/tb_bist.sv").write_text(
        f"module tb_bist; initial begin {body} end endmodule\n")
    out = run(work)
    assert out.returncode != 0


def test_missing_model_fails(tmp_path):
    work = project_copy(tmp_path)
    (work / "model/eggtwin.sv").unlink()
    out = run(work)
    assert out.returncode != 0
    assert "model/eggtwin.sv not found" in out.stderr
