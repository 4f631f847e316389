"""Compile and run the stale-synchroniser testbench in Icarus, printing failures = N."""
import sys

from icarus_run import ROOT, TestbenchError, closing_counts, simulate


def run_testbench():
    """Counts of passed and failed checks; a missing tool or file, or a run that does not close, raises."""
    output = simulate("hinco_seq_stale_tb",
                      [ROOT / "tb/hinco_seq_stale_tb.sv", ROOT / "rtl/hinco_seq.sv"], timeout=300)
    passed, failed = closing_counts(output)
    if passed == 0:
        raise TestbenchError("the testbench checked nothing")
    return passed, failed, output


def main():
    try:
        _, failed, _ = run_testbench()
    except TestbenchError as error:
        sys.exit(str(error))
    print(f"failures = {failed}")


if __name__ == "__main__":
    main()
