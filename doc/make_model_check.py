"""Compare the model's pushing and wake-up with the transistor benches, and record its wake-up across the supply.

    python3 doc/make_model_check.py --jobs 3      (make model-check)

Every run is `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1 --out build/model_check/CORNER/BENCH`.
The results go into the design notes (Model against the transistor benches) and the datasheet (Wake-up across the
supply), misses too.
"""
import argparse
import json
import os
import subprocess
import sys
import tomllib

from generated import ROOT, command, figures, run_all, summaries, write_section

CONFIG = "signoff/hinco.toml"
SUPPLY_CONFIG = "doc/model_supply.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
FOLDER = ROOT / "build/model_check"
DATASHEET = ROOT / "doc/datasheet.md"


def supply_corners():
    corners = tomllib.loads((ROOT / SUPPLY_CONFIG).read_text()).get("corner", [])
    if not corners:
        sys.exit(f"{SUPPLY_CONFIG} adds no corners")
    return corners


def run(config, bench, corner):
    """Figures by point, the exit code and the CPU seconds of one signoff sim run."""
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    out = (folder / bench).relative_to(ROOT)
    line = command(bench, corner, "-j", "1", "--out", str(out), config=config)
    log = folder / f"{bench}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(line, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    points = {}
    for point, text in summaries(bench, corner, log.read_text()):
        values = figures(text)
        points[point] = values if values is not None else text
    return {"config": config, "bench": bench, "corner": corner, "code": os.waitstatus_to_exitcode(status),
            "cpu": usage.ru_utime + usage.ru_stime, "points": points, "log": str(log.relative_to(ROOT))}


def model_record(corner):
    path = FOLDER / corner / "model" / "spec" / "model" / corner / "model.json"
    if not path.exists():
        return None
    return json.loads(path.read_text())


def figure(result, point, name):
    values = result["points"].get(point)
    if not isinstance(values, dict) or name not in values:
        return None
    return values[name]


def cell(value, form):
    return "failed" if value is None else form.format(value)


def error(model, bench):
    if model is None or bench is None or bench == 0:
        return "none"
    return f"{100 * (model / bench - 1):+.1f}%"


def notes(results):
    lines = ["| Corner | Pushing, model (MHz/V) | Pushing, bench (MHz/V) | Difference |", "|---|---|---|---|"]
    for corner in CORNERS:
        record = model_record(corner)
        model = record["pushing_hz_per_v"] / 1e6 if record else None
        bench = figure(results[CONFIG, "pushing", corner], "", "kpush_mhz_per_v")
        lines.append(f"| {corner} | {cell(model, '{:.0f}')} | {cell(bench, '{:.0f}')} | {error(model, bench)} |")
    lines += ["", "| Corner | Code | Tune (V) | Wake-up, model (ns) | Wake-up, bench (ns) | Difference |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        record = model_record(corner)
        wakes = {(item["code"], item["tune"]): item["seconds"] * 1e9 for item in record["wake"]} if record else {}
        for code in (0, 7):
            for tune in (0.2, 1.0):
                bench = figure(results[CONFIG, "wake", corner], f"code={code} vtune={tune}", "t_wake_ns")
                model = wakes.get((code, tune))
                lines.append(f"| {corner} | {code} | {tune:.1f} | {cell(model, '{:.2f}')} | {cell(bench, '{:.2f}')} | "
                             f"{error(model, bench)} |")
    failed = [result for result in results.values() if result["code"] != 0 or not result["points"]
              or any(not isinstance(values, dict) for values in result["points"].values())]
    text = "\n".join(lines)
    if failed:
        text += "\n\nRuns that failed or missed a row (see their logs):\n\n" + "\n".join(
            f"- {result['bench']} at {result['corner']}: exit {result['code']}, {result['log']}" for result in failed)
    return text


def supply_table(results, corners):
    lines = ["| Supply (V) | Slowest wake-up, model (ns) | At | Model against transistors, largest error (%) |",
             "|---|---|---|---|"]
    typical = next(corner for corner in tomllib.loads((ROOT / "signoff/hinco.limits.toml").read_text())["corner"]
                   if corner["name"] == "typical")
    entries = [(corner, SUPPLY_CONFIG) for corner in corners] + [(typical, CONFIG)]
    for corner, config in sorted(entries, key=lambda entry: entry[0]["vdd"]):
        record = model_record(corner["name"])
        result = results[config, "model", corner["name"]]
        if record is None:
            lines.append(f"| {corner['vdd']:.2f} | failed | | |")
            continue
        slowest = max(record["wake"], key=lambda item: item["seconds"])
        agreement = figure(result, "", "freq_error_pct")
        lines.append(f"| {corner['vdd']:.2f} | {slowest['seconds'] * 1e9:.2f} | code {slowest['code']}, tune "
                     f"{slowest['tune']:.1f} V | {cell(agreement, '{:.2f}')} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="benches run at once, each on one core")
    parser.add_argument("--commit", required=True, help="the commit whose circuits were run")
    arguments = parser.parse_args()

    corners = supply_corners()
    tasks = [(CONFIG, bench, corner) for bench in ("model", "wake", "pushing") for corner in CORNERS]
    tasks += [(SUPPLY_CONFIG, "model", corner["name"]) for corner in corners]
    FOLDER.mkdir(parents=True, exist_ok=True)
    done = run_all(run, tasks, arguments.jobs)
    (FOLDER / "runs.json").write_text(json.dumps(done, indent=1))
    results = {(result["config"], result["bench"], result["corner"]): result for result in done}
    if not any(result["points"] for result in done):
        sys.exit(f"no run printed figures, see the logs in {FOLDER.relative_to(ROOT)}")

    cpu = ", ".join(f"{result['bench']} {result['corner']} {result['cpu']:.0f} s" for result in done)
    head = (f"This section is generated by doc/make_model_check.py (`make model-check`) from runs of {arguments.commit} "
            f"outside CI, each `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`, with its output in "
            f"build/model_check. The model's figures come from its block runs in the model bench, the bench figures "
            f"from the pushing and wake benches on the extracted core. CPU seconds of the runs: {cpu}.")
    write_section("model check", head + "\n\n" + notes(results))
    supply_head = (f"This section is generated by doc/make_model_check.py from the behavioural model, with its "
                   f"parameters from the model bench's block runs at typical process and 27 C at each supply "
                   f"(corners of {SUPPLY_CONFIG}), on {arguments.commit}. The wake-up is the model's envelope from "
                   f"release to 90% of the settled amplitude; it leaves out the settling of the frequency, which the "
                   f"wake bench judges as well.")
    write_section("model supply", supply_head + "\n\n" + supply_table(results, corners), path=DATASHEET)
    for result in done:
        print(f"{result['bench']} {result['corner']}: exit {result['code']}, {result['cpu']:.0f} s CPU")


if __name__ == "__main__":
    main()
