"""Pieces shared by the generators of the design notes, the README and the datasheet."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NOTES = ROOT / "doc/design_notes.md"
CONFIG = "signoff/hinco.toml"
SUMMARY = re.compile(r"^(\w+) (\w+)((?: \w+=[-\d.e+]+)*): (.*)$")
LOGGED = re.compile(r"^([a-z]\w*) = (.*)$")


def command(bench, corner, *options, config=CONFIG, samples=0):
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), *options]


def timed(line, cwd, output, error):
    """Exit code and CPU time (user and system, with every process it waited for) of one command."""
    process = subprocess.Popen(line, cwd=cwd, stdout=output, stderr=error)
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def summaries(bench, corner, output):
    """The bench's summary lines in signoff sim output, in order, as (point, text after the colon)."""
    found = []
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            found.append((match.group(3).strip(), match.group(4)))
    return found


def figures(text):
    """Figures of one summary line, or None where signoff printed something else in their place."""
    items = text.split(", ")
    if not all("=" in item for item in items):
        return None
    return {name: float(value) for name, value in (item.split("=", 1) for item in items)}


def sim(bench, corner, *options, config=CONFIG):
    """Figures of a signoff sim run, by the point of each run ('' for a plain corner run).

    A row that fails makes signoff sim exit non-zero, which a sweep expects, so only a run that printed no
    figures, or printed a failure in their place, stops the generator.
    """
    run = command(bench, corner, *options, config=config)
    done = subprocess.run(run, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for point, text in summaries(bench, corner, done.stdout):
        values = figures(text)
        if values is None:
            sys.exit(f"{' '.join(run)}: {bench} {corner}{' ' + point if point else ''}: {text}")
        found[point] = values
    if not found:
        sys.exit(f"{' '.join(run)} failed:\n{done.stdout}\n{done.stderr}")
    return found


def logged(path, names=()):
    """Figures that a bench printed into a run log as 'name = number'.

    A missing log or name, or a figure line whose value is not a number, stops the generator.
    """
    path = Path(path)
    if not path.exists():
        sys.exit(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LOGGED.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            sys.exit(f"{path}: unread figure line '{line.strip()}'")
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"{path} holds no {', '.join(missing)}")
    return found


def write_section(name, body, path=NOTES):
    """Replace the text between the section's begin and end markers in the design notes or another document."""
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    text = path.read_text()
    if begin not in text or end not in text:
        sys.exit(f"{path} has no {name} markers")
    head, rest = text.split(begin, 1)
    path.write_text(head + begin + "\n" + body.rstrip("\n") + "\n" + end + rest.split(end, 1)[1])


def run_all(run, tasks, jobs):
    """run(*task) for every task, jobs at a time, in the order of the tasks; a run that cannot start stops the generator."""
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(lambda task: run(*task), tasks))
    except OSError as failure:
        sys.exit(f"signoff sim could not be started: {failure}")
