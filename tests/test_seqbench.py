import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import icarus_run  # noqa: E402
import run_seqbench  # noqa: E402


def test_bench_closes_clean():
    try:
        passed, failed, output = run_seqbench.run_testbench()
    except run_seqbench.TestbenchError as error:
        raise AssertionError(str(error)) from None
    assert failed == 0, output
    assert passed > 10000, output


def test_planted_fault_fails(tmp_path):
    if shutil.which("patch") is None:
        raise AssertionError("patch is not installed")
    faulty = tmp_path / "hinco_seq.sv"
    applied = subprocess.run(["patch", "-s", "-o", str(faulty), str(ROOT / "rtl/hinco_seq.sv"),
                              str(ROOT / "tests/faults/seq_ready_early.patch")],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    _, failed, output = run_seqbench.run_testbench(rtl=faulty)
    assert failed > 0, output
    assert "ready on edge" in output


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(icarus_run.TestbenchError, match="missing"):
        run_seqbench.run_testbench(rtl=tmp_path / "hinco_seq.sv")


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(icarus_run.TestbenchError, match="iverilog is not installed"):
        run_seqbench.run_testbench()


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(icarus_run.TestbenchError, match="PDK_ROOT"):
        run_seqbench.run_testbench()


@pytest.mark.parametrize("output", ["", "12 passed\n", "0 passed, 0 failed\n", "FAIL: time-out\n"])
def test_unclosed_run_fails(output):
    with pytest.raises(icarus_run.TestbenchError):
        icarus_run.closing_counts(output)
