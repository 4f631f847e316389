"""Run each block's shortest bench at the crossings of the specification's ranges into doc/crossings.md.

A bench that fails is recorded with signoff's message, and the other benches still run.
"""
import argparse
import json
import re
import sys
import tomllib

from generated import ROOT, command, figures, run_all, summaries, timed

CONFIG = "doc/crossings.toml"
LIMITS = ("signoff/hinco.limits.toml", "signoff/hinco.toml")
RESULT = ROOT / "doc/crossings.md"
FOLDER = ROOT / "build/crossings"

# each block's shortest bench; the system bench holds the whole macro rather than a block, so it stays out
# longest first, so that the runs in flight end close together
BENCHES = ("wake", "tuning", "pdown", "pushing", "tank", "startup", "bufstart", "bufloop")
SHOWN = ("tank", "startup", "tuning", "wake", "bufstart", "bufloop", "pushing", "pdown")

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
JUDGED = re.compile(r"^([-+\d.e]+)(?: ([^(]*?))? \((.*)\) at ([^;]+)(?:; (.*))?$")


def crossings():
    corners = tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])
    if not corners:
        sys.exit(f"{CONFIG} adds no corners")
    return corners


def rows():
    """Rows of the specification and the project by bench, without the mismatch rows."""
    found = {bench: [] for bench in SHOWN}
    for path in LIMITS:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            bench, _, name = row["figure"].partition(".")
            if bench in found and "samples" not in row:
                found[bench].append(dict(row, source=path, figure_name=name))
    return found


def run(corner, bench):
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    out = (folder / bench).relative_to(ROOT)
    line = command(bench, corner, "-j", "1", "--out", str(out), config=CONFIG)
    log, errors = folder / f"{bench}.log", folder / f"{bench}.err"
    with open(log, "w") as output, open(errors, "w") as error:
        code, cpu = timed(line, ROOT, output, error)
    result = read(corner, bench, log.read_text(), errors.read_text(), code)
    result["cpu"] = cpu
    return result


def read(corner, bench, text, errors, code):
    """Figures, failures and row verdicts of one run, from what signoff sim printed."""
    result = {"corner": corner, "bench": bench, "code": code, "points": {}, "failures": [], "verdicts": {}}
    for point, summary in summaries(bench, corner, text):
        values = figures(summary)
        if values is None:
            result["failures"].append((point, summary))
        else:
            result["points"][point] = values
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            result["verdicts"][match.group(1)] = (match.group(2), match.group(3))

    if not result["points"] and not result["failures"]:
        tail = (text.strip().splitlines() + errors.strip().splitlines())[-3:]
        result["failures"].append(("", f"no figures printed, exit {code}: " + " / ".join(tail)))
    return result


def where(text):
    words = text.split()
    return ", ".join(word.replace("=", " ") for word in words[1:]) if len(words) > 1 else ""


def restricted(row):
    corners = row.get("corners")
    return f" ({', '.join(corners)} only)" if corners else ""


def judged(result, row):
    """Limit, value and verdict of one row at one crossing, as signoff printed them, and whether it was met."""
    if row["name"] not in result["verdicts"]:
        return "", "none", "bench failed" if result["failures"] else "no verdict printed", False
    status, detail = result["verdicts"][row["name"]]
    match = JUDGED.match(detail)
    if not match:
        return "", "none", status, False
    value, unit, limit, place, spread = match.groups()
    try:
        float(value)
    except ValueError:
        return "", "none", status, False
    cell = f"{value} {unit or ''}".strip()
    if where(place):
        cell += f" at {where(place)}"
    if spread:
        cell += f" ({spread})"
    return limit, cell, status, status.startswith("met")


def table(corner, results, table_rows):
    lines = ["| Bench | Row | Figure | Limit | Value | Verdict |", "|---|---|---|---|---|---|"]
    failures = []
    for bench in SHOWN:
        result = results[corner, bench]
        for point, text in result["failures"]:
            failures.append(f"{bench}{' at ' + where(corner + ' ' + point) if point else ''} failed: {text}")
        for row in table_rows[bench]:
            limit, value, verdict, met = judged(result, row)
            cells = (bench, row["name"] + restricted(row), row["figure_name"], limit, value, verdict)
            lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
            if met or row.get("stretch"):
                continue
            status, detail = result["verdicts"].get(row["name"], ("no verdict printed", ""))
            if not result["failures"] or row["name"] in result["verdicts"] and not status.startswith("not measured"):
                failures.append(f"{bench}, row {row['name']}{restricted(row)}: {status}"
                                + (f", {detail}" if detail else ""))
    text = "\n".join(lines)
    if failures:
        text += "\n\nFailed benches and rows not met at this crossing:\n\n" + "\n".join(f"- {item}" for item in failures)
    else:
        text += "\n\nEvery bench ran and every row was met at this crossing."
    return text


def band(corners, results):
    names = (("f_low_mhz", "Lowest (MHz)", "{:.1f}"), ("f_high_mhz", "Highest (MHz)", "{:.1f}"),
             ("overlap_mhz", "Least overlap (MHz)", "{:.1f}"), ("swing_min_vpp", "Least swing (Vpp)", "{:.2f}"))
    lines = ["| Crossing | " + " | ".join(label for _, label, _ in names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner in corners:
        values = results[corner["name"], "tuning"]["points"].get("", {})
        lines.append(f"| {corner['name']} | " + " | ".join(form.format(values[key]) if key in values else "failed"
                                                           for key, _, form in names) + " |")
    return "\n".join(lines)


def cpu(corners, results):
    lines = ["| Bench | " + " | ".join(corner["name"] for corner in corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in SHOWN:
        lines.append(f"| {bench} | " + " | ".join(f"{results[corner['name'], bench]['cpu']:.0f}" for corner in corners)
                     + " |")
    return "\n".join(lines)


def document(corners, results, table_rows, jobs):
    parts = [
        "# Crossings of the specification's ranges",
        "This file is generated by doc/make_crossings.py (`make crossings`) and is rewritten on every run. It "
        "holds one run of each bench at each crossing, `signoff sim doc/crossings.toml BENCH --corner CROSSING "
        "--samples 0 -j 1 --out build/crossings/CROSSING/BENCH`, with the printed output in "
        "build/crossings/CROSSING/BENCH.log.",
        "The crossings are corners that doc/crossings.toml adds to signoff/hinco.toml. Passives not named are typical.",
        "| Crossing | Process | Supply (V) | Temperature (C) | res | cap | hbt |\n|---|---|---|---|---|---|---|\n"
        + "\n".join(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | "
                    f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {corner.get('hbt', 'typ')} |"
                    for corner in corners),
        "Each table lists every row of signoff/hinco.limits.toml and signoff/hinco.toml that judges a figure of "
        "these benches, with its limit, value and verdict as signoff sim printed them. A row that the specification "
        "holds at named corners only is judged at the crossing all the same, and its corners are given after its "
        "name. The mismatch rows are left out, because every run is made without samples. For the wake bench the value is "
        "the worst of its four code and tune points, which is the one the row judges. A bench that could not run "
        "is listed under its table with signoff's message, and its rows read as failed.",
        "## Tuning range",
        "Tuning bench figures at each crossing (band_low at most 4800 MHz, band_high at least 5200 MHz).",
        band(corners, results),
    ]
    for corner in corners:
        parts += [f"## {corner['name']}", table(corner["name"], results, table_rows)]
    parts += ["## CPU time",
              f"CPU seconds (user and system) of each signoff sim run, with its ngspice runs and post scripts. Up to "
              f"{jobs} runs were made at a time, each on one core.",
              cpu(corners, results)]
    return "\n\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="benches run at once, each on one core")
    arguments = parser.parse_args()

    corners = crossings()
    table_rows = rows()
    FOLDER.mkdir(parents=True, exist_ok=True)
    tasks = [(corner["name"], bench) for bench in BENCHES for corner in corners]
    done = run_all(run, tasks, arguments.jobs)
    (FOLDER / "runs.json").write_text(json.dumps(done, indent=1))
    results = {(result["corner"], result["bench"]): result for result in done}
    if not any(result["points"] or result["verdicts"] for result in done):
        sys.exit(f"no run printed figures or verdicts, see the logs in {FOLDER.relative_to(ROOT)}")

    RESULT.write_text(document(corners, results, table_rows, arguments.jobs))
    for result in done:
        state = "failed" if result["failures"] else "ran"
        print(f"{result['bench']} {result['corner']}: {state}, exit {result['code']}, {result['cpu']:.0f} s CPU")


if __name__ == "__main__":
    main()
