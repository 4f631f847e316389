"""Compile and run testbenches in Icarus with the kit's cell models."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULT = re.compile(r"^(\d+) passed, (\d+) failed$")

# Icarus does not support the kit models' timing checks and says so for each one
TIMING_CHECK_NOTE = "sorry: ifnone with an edge-sensitive path"


class TestbenchError(RuntimeError):
    pass


def require_tools(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise TestbenchError(f"{tool} is not installed")


def kit_models():
    """The kit's Verilog cell models; an unset PDK_ROOT or a missing file raises."""
    if "PDK_ROOT" not in os.environ:
        raise TestbenchError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    libraries = [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    for library in libraries:
        if not library.is_file():
            raise TestbenchError(f"{library} is missing")
    return libraries


def simulate(top, sources, plusargs=(), timeout=600):
    """Compile the sources with the kit models as libraries, run the top level and return its output.

    A missing tool or source, a compile error or a non-zero exit raises.
    """
    require_tools("iverilog", "vvp")
    libraries = kit_models()
    for source in sources:
        if not Path(source).is_file():
            raise TestbenchError(f"{source} is missing")

    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        command += [str(source) for source in sources]
        for library in libraries:
            command += ["-l", str(library)]
        compiled = subprocess.run(command, capture_output=True, text=True)
        if compiled.returncode:
            messages = [line for line in compiled.stderr.splitlines() if TIMING_CHECK_NOTE not in line]
            raise TestbenchError("iverilog failed: " + "\n".join(messages))
        try:
            run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                                 timeout=timeout)
        except subprocess.TimeoutExpired:
            raise TestbenchError(f"vvp did not finish in {timeout} s") from None

    if run.returncode:
        raise TestbenchError(f"vvp exited with {run.returncode}: {run.stdout[-500:]}{run.stderr[-500:]}")
    return run.stdout


def closing_counts(output):
    """Passed and failed checks from the last line; a run that does not close or checked nothing raises."""
    lines = output.strip().splitlines()
    result = RESULT.match(lines[-1]) if lines else None
    if result is None:
        raise TestbenchError(f"the testbench did not close: {output[-500:]}")
    passed, failed = (int(group) for group in result.groups())
    if passed + failed == 0:
        raise TestbenchError("the testbench checked nothing")
    return passed, failed


def report(run_testbench, marker, figure):
    """Run a testbench, print its lines that start with the marker, the number of checks and the figure of misses."""
    try:
        good, bad, output = run_testbench()
    except TestbenchError as error:
        sys.exit(str(error))
    for line in output.splitlines():
        if line.startswith(marker):
            print(line)
    print(f"checks = {good + bad}")
    print(f"{figure} = {bad}")
