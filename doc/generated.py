"""Pieces shared by the generators of the design notes."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NOTES = ROOT / "doc/design_notes.md"
SUMMARY = re.compile(r"^(\w+) (\w+)((?: \w+=[-\d.e+]+)*): (.*)$")


def sim(bench, corner, *options):
    """Figures of a signoff sim run, by the point of each run ('' for a plain corner run).

    A row that fails makes signoff sim exit non-zero, which a sweep expects, so only a run that printed no
    figures, or printed a failure in their place, stops the generator.
    """
    command = ["signoff", "sim", "signoff/hinco.toml", bench, "--corner", corner, "--samples", "0", *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            items = match.group(4).split(", ")
            if not all("=" in item for item in items):
                sys.exit(f"{' '.join(command)}: {line.strip()}")
            figures = dict(item.split("=", 1) for item in items)
            found[match.group(3).strip()] = {name: float(value) for name, value in figures.items()}
    if not found:
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout}\n{done.stderr}")
    return found


def write_section(name, body):
    """Replace the text between the section's begin and end markers in the design notes."""
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    text = NOTES.read_text()
    if begin not in text or end not in text:
        sys.exit(f"{NOTES} has no {name} markers")
    head, rest = text.split(begin, 1)
    NOTES.write_text(head + begin + "\n" + body.rstrip("\n") + "\n" + end + rest.split(end, 1)[1])
