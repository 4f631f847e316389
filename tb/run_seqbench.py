"""Compile and run the self-checking sequencer testbench in Icarus, printing checks = N and failures = N."""
import sys

from icarus_run import ROOT, TestbenchError, closing_counts, simulate

SEED = 20261


def run_testbench(rtl=ROOT / "rtl/hinco_seq.sv"):
    """Counts of passed and failed checks; a missing tool or file, or a run that does not close, raises."""
    output = simulate("hinco_seq_tb", [ROOT / "tb/hinco_seq_tb.sv", rtl], plusargs=[f"+seed={SEED}"])
    passed, failed = closing_counts(output)
    return passed, failed, output


def main():
    try:
        passed, failed, output = run_testbench()
    except TestbenchError as error:
        sys.exit(str(error))
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"checks = {passed + failed}")
    print(f"failures = {failed}")


if __name__ == "__main__":
    main()
