"""Place and route the sequencer with the kit's OpenROAD flow, then print its route violations and worst slacks."""
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
from seq_netlist import SynthesisError, synthesize  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/hinco_seq.sdc"
STAGE = "ihp-sg13g2/hinco_seq/base"
DERATE = 0.05
FLOW_TIMEOUT = 3600
TIMING_TIMEOUT = 600

# the kit's own Liberty views, not the platform's copies
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

TIMING_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

# derate
set_timing_derate -early -cell_delay {early}
set_timing_derate -early -net_delay {early}
set_timing_derate -late -cell_delay {late}
set_timing_derate -late -net_delay {late}

set gate [[ord::get_db_block] findInst clock_gate]
if {{$gate == "NULL"}} {{
    puts "clock_gate missing"
}} else {{
    puts "clock_gate [[$gate getMaster] getName]"
}}
check_setup -verbose
report_checks -path_delay {delay} -format full_clock_expanded -fields {{slew cap input_pins}} -digits 4
report_worst_slack -{delay} -digits 4
"""

FLOW_FOLDERS = ("logs", "objects", "reports", "results", "synthesis")
# what a calling make passes down to the makes it starts
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class FlowError(RuntimeError):
    pass


def require(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


# report parsing

VIOLATIONS_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE_LINE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$")
DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^srcs:(\s.*)?$")
DRC_BOX = re.compile(r"^bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+$")


def log_violations(text):
    """Violations after the last iteration of detailed routing, from its log; an unfinished route raises."""
    count = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        match = VIOLATIONS_LINE.match(line)
        if match:
            count = int(match.group(1))
        elif ROUTE_DONE_LINE.match(line):
            finished = True
        elif "DRT-0199" in line or "DRT-0198" in line:
            raise FlowError(f"detailed routing log line not understood: {line!r}")
    if count is None:
        raise FlowError("the detailed routing log gives no number of violations")
    if not finished:
        raise FlowError("the detailed routing log does not end its route")
    return count


def report_violations(text):
    """Violations listed in detailed routing's DRC report, three lines each; any other line raises."""
    expected = (DRC_TYPE, DRC_SOURCES, DRC_BOX)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for number, line in enumerate(lines):
        if not expected[number % 3].match(line):
            raise FlowError(f"DRC report line {number + 1} not understood: {line!r}")
    if len(lines) % 3:
        raise FlowError("the DRC report ends inside a violation")
    return len(lines) // 3


def route_violations(report, log):
    """Violations of the final route; the report and the log must both be read and must agree."""
    listed = report_violations(require(report).read_text())
    logged = log_violations(require(log).read_text())
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations and the routing log {logged}")
    return listed


SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
GATE_LINE = re.compile(r"^clock_gate (\S+)$")
UNCLOCKED_LINE = re.compile(r"unclocked register", re.IGNORECASE)


def worst_slack(text, delay):
    """Worst slack in ns from an OpenSTA session; no line, a second line or a value that is not finite raises."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        match = SLACK_LINE.match(line)
        if line.startswith("worst slack") and not match:
            raise FlowError(f"worst slack line not understood: {line!r}")
        if match and match.group(1) == delay:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise FlowError(f"worst {delay} slack not understood: {line!r}") from None
    if len(values) != 1:
        raise FlowError(f"{len(values)} worst {delay} slack lines, expected one")
    if not math.isfinite(values[0]) or abs(values[0]) > 1e6:
        raise FlowError(f"worst {delay} slack {values[0]} is not a timed path")
    return values[0]


def session_slack(text, delay):
    """Worst slack of a timing session whose clock gate is still a kit AND gate and whose registers are all clocked."""
    gates = [match.group(1) for match in map(GATE_LINE.match, text.splitlines()) if match]
    if len(gates) != 1 or not gates[0].startswith("sg13g2_and2_"):
        raise FlowError(f"the clock gate is not a kit AND gate in the routed design: {gates}")
    if any(UNCLOCKED_LINE.search(line) for line in text.splitlines()):
        raise FlowError("the routed design has unclocked registers")
    return worst_slack(text, delay)


# steps

def prepare(work):
    """Empty the flow's own folders under work, keeping whatever else is there."""
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)


def flow_environment(environment):
    """The environment without what a calling make passes down, so that the stock flow runs serially."""
    return {name: value for name, value in environment.items() if name not in MAKE_VARIABLES}


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    makefile = require(Path(flow_home) / "Makefile")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    require(CONFIG)
    require(SDC)

    try:
        synthesize(work / "synthesis")
    except SynthesisError as error:
        raise FlowError(str(error)) from None

    # make runs in a session of its own, so that a time-out ends the tools it started too. It runs serially:
    # the stock Makefile has no rule for 2_1_floorplan.sdc, which the floorplan step writes beside its odb, so
    # the -j of a make that called this script, passed down in MAKEFLAGS, would ask for it before it is written.
    log = work / "flow.log"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=work, env=flow_environment(os.environ), stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow did not finish in {FLOW_TIMEOUT} s ({log})") from None
    if status:
        tail = log.read_text()[-2000:]
        raise FlowError(f"the flow failed with exit {status} ({log}):\n{tail}")


def corner_timing(work, corner, delay):
    """Worst slack of one corner, with only that corner's Liberty loaded."""
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    liberty = require(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
                      / CORNER_LIBERTY[corner])
    results = work / "results" / STAGE
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(
        odb=require(results / "6_final.odb"), spef=require(results / "6_final.spef"),
        liberty=liberty, sdc=SDC, early=1 - DERATE, late=1 + DERATE, delay=delay))
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                             capture_output=True, text=True, timeout=TIMING_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at the {corner} corner did not finish in {TIMING_TIMEOUT} s") from None
    report = work / f"timing_{corner}.log"
    text = run.stdout + run.stderr
    report.write_text(text)
    if run.returncode or "[ERROR" in text:
        raise FlowError(f"timing at the {corner} corner failed ({report}): {text[-1000:]}")
    return session_slack(text, delay)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    try:
        prepare(work)
        run_flow(work)
        violations = route_violations(work / "reports" / STAGE / "5_route_drc.rpt",
                                      work / "logs" / STAGE / "5_2_route.log")
        setup = corner_timing(work, "slow", "max")
        hold = corner_timing(work, "fast", "min")
    except FlowError as error:
        sys.exit(str(error))
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
