"""Run the reset testbench on the synthesised gate netlist in Icarus, printing checks = N and x_outputs = N."""
import os
import tempfile
from pathlib import Path

from icarus_run import ROOT, TestbenchError, closing_counts, report, simulate
from seq_netlist import SynthesisError, synthesize

SEED = 5


def run_testbench(netlist=None):
    """Counts of known and unknown outputs at the checks, on netlist or on a fresh synthesis of the RTL.

    A missing tool or netlist, a failed synthesis or a run that does not close raises.
    """
    with tempfile.TemporaryDirectory() as scratch:
        if netlist is None:
            folder = Path(os.environ.get("SIGNOFF_DIR", scratch)) / "seqreset"
            try:
                netlist = synthesize(folder)
            except SynthesisError as error:
                raise TestbenchError(str(error)) from None
        netlist = Path(netlist)
        if not netlist.is_file():
            raise TestbenchError(f"{netlist} is missing")
        output = simulate("hinco_seq_reset_tb", [ROOT / "tb/hinco_seq_reset_tb.sv", netlist],
                          plusargs=[f"+seed={SEED}"])
    known, unknown = closing_counts(output)
    return known, unknown, output


def main():
    report(run_testbench, "UNKNOWN", "x_outputs")


if __name__ == "__main__":
    main()
