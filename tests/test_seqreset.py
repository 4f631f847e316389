import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import icarus_run  # noqa: E402
import run_seqreset  # noqa: E402
import seq_netlist  # noqa: E402


def test_outputs_known_after_reset():
    try:
        known, unknown, output = run_seqreset.run_testbench()
    except run_seqreset.TestbenchError as error:
        raise AssertionError(str(error)) from None
    assert unknown == 0, output
    assert known > 0, output


def test_flop_without_reset_is_counted(tmp_path):
    netlist = seq_netlist.synthesize(tmp_path / "synthesis").read_text()
    # the flop behind core_pd loses its reset
    anchor = netlist.index(".Q_N(core_pd)")
    reset = netlist.index(".RESET_B(rst_n)", anchor)
    broken = tmp_path / "broken.v"
    broken.write_text(netlist[:reset] + ".RESET_B(1'b1)" + netlist[reset + len(".RESET_B(rst_n)"):])
    _, unknown, output = run_seqreset.run_testbench(broken)
    assert unknown > 0, output


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(icarus_run.TestbenchError, match="missing"):
        run_seqreset.run_testbench(tmp_path / "hinco_seq_gates.v")


def test_missing_synthesis_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(seq_netlist.SynthesisError, match="yosys is not installed"):
        seq_netlist.synthesize(tmp_path)
