"""Compile and run the self-checking sequencer testbench in Icarus, printing checks = N and failures = N."""

from icarus_run import ROOT, closing_counts, report, simulate

SEED = 20261


def run_testbench(rtl=ROOT / "rtl/hinco_seq.sv"):
    """Counts of passed and failed checks; a missing tool or file, or a run that does not close, raises."""
    output = simulate("hinco_seq_tb", [ROOT / "tb/hinco_seq_tb.sv", rtl], plusargs=[f"+seed={SEED}"])
    passed, failed = closing_counts(output)
    return passed, failed, output


def main():
    report(run_testbench, "FAIL", "failures")


if __name__ == "__main__":
    main()
