"""Write the README's results tables from the folders of one complete signoff run of each configuration.

    python3 doc/make_results.py --root CLONE --run "the clean-clone CI run of COMMIT"

CLONE is the project root in which `make test` ran (its build/signoff holds the reports).
"""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from generated import ROOT, write_section

README = ROOT / "README.md"
CONFIGS = {"hinco": ("signoff/hinco.limits.toml", "signoff/hinco.toml"), "hinco_core": ("signoff/hinco_core.toml",),
           "hinco_header": ("signoff/hinco_header.toml",), "hinco_kick": ("signoff/hinco_kick.toml",),
           "hinco_buffer": ("signoff/hinco_buffer.toml",), "hinco_analog": ("signoff/hinco_analog.toml",),
           "hinco_crossings": ("signoff/hinco_crossings.toml",), "hinco_divider": ("signoff/hinco_divider.toml",)}
BLOCK_CONFIGS = ("hinco_analog", "hinco_core", "hinco_header", "hinco_kick", "hinco_buffer")
CORNERS, CROSSINGS, DIVIDER = (tuple(corner["name"] for corner in tomllib.loads((ROOT / path).read_text())["corner"])
                                for path in ("signoff/hinco.limits.toml", "signoff/hinco_crossings.toml",
                                             "signoff/hinco_divider.toml"))


def rows(paths):
    found = []
    for path in paths:
        found += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return found


def place(where, corners=CORNERS):
    """Corner, sample and point of a values.csv entry ('typical', 'typical code=0 vtune=0.2 sample 3').

    An entry that names no corner (an area) comes back with corner None and its words as the point.
    """
    words = where.split()
    if not words:
        raise ValueError("empty place")
    if words[0] not in corners:
        return None, None, (where,)
    corner, sample, point = words[0], None, []
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample":
            if not rest or not rest[0].isdigit():
                raise ValueError(f"no sample number in '{where}'")
            sample = int(rest.pop(0))
            continue
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"unread word '{word}' in '{where}'")
        point.append((name, value))
    return corner, sample, tuple(point)


def values(folder, corners=CORNERS):
    path = folder / "spec/values.csv"
    if not path.exists():
        sys.exit(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
                corner, sample, point = place(entry["where"], corners)
            except (KeyError, ValueError) as error:
                sys.exit(f"{path}: unread entry {entry}: {error}")
            found.setdefault(entry["row"], []).append((corner, sample, point, value))
    return found


def worst(row, entries):
    """The entry that sits closest to the row's limit, or the largest for a row with no limit."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle, half = (low + high) / 2, (high - low) / 2
        return max(entries, key=lambda entry: abs(entry[3] - middle) / half)
    if low is not None:
        return min(entries, key=lambda entry: entry[3])
    return max(entries, key=lambda entry: entry[3])


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    text = f"{value:.3g}"
    # a value just under 1 rounds up to 1 in three digits, and is then written as the ones above it
    if abs(value) >= 1 or abs(float(text)) >= 1:
        return f"{value:.2f}"
    return text


def unit(row):
    return f" {row['unit']}" if row.get("unit") else ""


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit(row)}"
    elif low is not None:
        text = f"at least {low:g}{unit(row)}"
    elif high is not None:
        text = f"at most {high:g}{unit(row)}"
    else:
        return "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def cell(row, entries):
    if not entries:
        return ""
    corner, sample, point, value = worst(row, entries)
    notes = []
    if point:
        notes.append(", ".join(f"{name} {value}" for name, value in point))
    if any(entry[1] is not None for entry in entries):
        notes.append(f"worst of {len({entry[1] for entry in entries})} samples")
    return number(value) + (f" ({'; '.join(notes)})" if notes else "")


# benches whose figures are not a plain simulation of the circuit
OWN_NETLISTS = {"model": "model, from block runs of the extracted analog part", "seqstale": "RTL", "seqbench": "RTL",
                "seqreset": "synthesised gates", "seqflow": "routed gates"}


def short(blocks):
    return ", ".join(block.removeprefix("hinco_") for block in blocks)


def netlist(folder, bench):
    """The drawn blocks that a bench's runs held and how, from the cells files that signoff wrote for them.

    A block extracted by the project is Magic's extraction with its fingers merged (layout/merge_fingers.py).
    """
    if bench in OWN_NETLISTS:
        return OWN_NETLISTS[bench]
    forms = set()
    for path in (folder / "spec" / bench).glob("*/cells.spice"):
        text = path.read_text(errors="replace")
        found = {block: re.search(rf"^\* {block}(, extracted by (Magic|the project))?$", text, re.M) for block in BLOCK_CONFIGS}
        held = tuple(block for block, match in found.items() if match)
        forms.add((held, tuple(block for block in held if found[block].group(1)),
                   tuple(block for block in held if found[block].group(2) == "the project")))
    if len(forms) > 1:
        return "mixed"
    held, extracted, merged = forms.pop() if forms else ((), (), ())
    schematic = [block for block in held if block not in extracted]
    if not held:
        return "no drawn block"
    how = " extracted, fingers merged" if merged == extracted else " extracted"
    if merged and merged != extracted:
        how += f" ({short(merged)} with fingers merged)"
    if not schematic:
        return short(held) + how
    if not extracted:
        return short(held) + " schematic"
    return f"{short(extracted)}{how}, {short(schematic)} schematic"


def table(root, configs, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Bench | Netlist |", "|---" * (len(corners) + 4) + "|"]
    missing, elsewhere = [], []
    for config in configs:
        folder = root / "build/signoff" / config
        found = values(folder, corners)
        own_corners = {corner["name"] for path in CONFIGS[config]
                       for corner in tomllib.loads((ROOT / path).read_text()).get("corner", [])}
        for row in rows(CONFIGS[config]):
            bench = row["figure"].split(".")[0]
            entries = found.get(row["name"], [])
            if not entries:
                missing.append(row["name"])
                continue
            for corner, _, point, value in entries:
                if corner is None:
                    # a corner of the block's own beyond the table's columns, or a place such as a bounding box
                    where = f"at {point[0]}" if point[0] in own_corners else point[0]
                    elsewhere.append(f"{row['name']} ({limit(row)}) is {number(value)}{unit(row)}, {where}.")
            cells = [cell(row, [entry for entry in entries if entry[0] == corner]) for corner in corners]
            if not any(cells):
                continue
            lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {bench} | {netlist(folder, bench)} |")
    text = "\n".join(lines)
    if elsewhere:
        text += "\n\n" + " ".join(elsewhere)
    if missing:
        text += "\n\nRows with no value in that run (signoff/pending): " + ", ".join(missing) + "."
    return text


def results(root, run):
    return (f"These tables are generated by doc/make_results.py from {run}: each configuration's spec/values.csv, "
            "with the worst value of each row at each corner (over its code and tune points and its mismatch "
            "samples, named beside it). The last column names the drawn blocks that the bench's runs held, as "
            "Magic's extraction of their layouts (with each transistor's fingers merged into one device where it "
            "says so) unless it says schematic, from the cells files that signoff wrote for them. The analog part (hinco_analog) is the drawn assembly of the core, header, kick and buffer with the wiring between them. The coils are a lumped model, and the sequencer's wires to the analog part are the schematic's estimate.\n\n"
            + table(root, ("hinco",) + BLOCK_CONFIGS, CORNERS)
            + "\n\nThe tuning rows at the crossings of transistors against passives (signoff/hinco_crossings.toml):"
            "\n\n" + table(root, ("hinco_crossings",), CROSSINGS)
            + "\n\nThe main function at the slow-transistor crossings, each divider driving a kit inverter "
            "(signoff/hinco_divider.toml):\n\n" + table(root, ("hinco_divider",), DIVIDER))


def verdicts(root):
    """The run's verdict on each configuration, as 'SIGNOFF OPEN for signoff/hinco.toml'."""
    found = []
    for config in CONFIGS:
        report = root / "build/signoff" / config / "report.json"
        if not report.exists():
            sys.exit(f"{report} is missing")
        found.append(f"SIGNOFF {json.loads(report.read_text()).get('verdict')} for signoff/{config}.toml")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, required=True, help="project root in which make test ran")
    parser.add_argument("--run", required=True, help="the run, as the README names it")
    arguments = parser.parse_args()

    run = f"{arguments.run} ({', '.join(verdicts(arguments.root))})"
    write_section("results", results(arguments.root, run), README)


if __name__ == "__main__":
    main()
