"""Write the datasheet's generated sections from the folders of one complete signoff run of each configuration.

    python3 doc/make_datasheet.py --root CLONE --run "the CI run of COMMIT"

CLONE is the project root in which `make test` ran (its build/signoff holds the reports). The plots that the
sections show are drawn by doc/make_datasheet_plots.py from the same folders.
"""
import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from generated import ROOT, logged, write_section
from make_results import CONFIGS, CORNERS, OWN_NETLISTS, limit, netlist, number, rows, values, verdicts, worst

sys.path.insert(0, str(ROOT))
from measure import waveforms  # noqa: E402
from measure.phase_noise import cross_spectra, dbc, flicker_terms, white_terms  # noqa: E402

DATASHEET = ROOT / "doc/datasheet.md"
TYPICAL = "typical"
CONFIG = "hinco"
PROJECT_ROWS = ("buffer_lv_stress", "model_band_low", "model_band_high", "model_code_overlap", "model_swing_error",
                "model_pushing", "model_wake")
CURRENTS = ("pp", "nn", "dd", "cc")
# the pushing that the design notes take as the example for a regulated centre tap
PUSHING_TARGET = 100
PHASE_NOISE_PLOT = "datasheet_phase_noise.png"
WAKE_PLOT = "datasheet_wake.png"
TUNING_PLOT = "datasheet_tuning.png"

if TYPICAL not in CORNERS:
    sys.exit(f"the locked limits have no corner named {TYPICAL}")


def where(corner, sample, point):
    """A values.csv place in words ('slow_cold, code 7, vtune 0.2, sample 3'), parts that are None left out."""
    words = [corner] if corner else []
    words += [f"{name} {value}" for name, value in point]
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def run_folder(root, bench, corner, sample, point, config=CONFIG):
    """The folder of one run of a bench, as signoff names it ('typical_code_0_vtune_0.2_sample_1')."""
    name = corner + "".join(f"_{key}_{value}" for key, value in point)
    if sample is not None:
        name += f"_sample_{sample}"
    folder = root / "build/signoff" / config / "spec" / bench / name
    if not folder.is_dir():
        sys.exit(f"{folder} is missing")
    return folder


def corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / CONFIGS[CONFIG][0]).read_text())["corner"]]


def model_record(root, corner):
    """What the model bench wrote at one corner: its ledger at code 4, its records and its comparison."""
    path = run_folder(root, "model", corner, None, ()) / "model.json"
    if not path.exists():
        sys.exit(f"{path} is missing")
    record = json.loads(path.read_text())
    for key in ("records", "compared", "mid", "wake", "pushing_hz_per_v"):
        if key not in record:
            sys.exit(f"{path} holds no {key}")
    return record


def found_values(root, config=CONFIG):
    return values(root / "build/signoff" / config)


def entries_of(found, name):
    if not found.get(name):
        sys.exit(f"the run holds no value of row {name}")
    return found[name]


def worst_at(found, rows_by_name, name, corner=None):
    """The worst entry of a row over its points, at one corner or over every corner, mismatch samples left out."""
    entries = [entry for entry in entries_of(found, name)
               if entry[1] is None and (corner is None or entry[0] == corner)]
    if not entries:
        sys.exit(f"row {name} has no value at {corner}")
    return worst(rows_by_name[name], entries)


def spec_rows():
    """Every row of the locked limits, then the project rows of the datasheet, by name in order."""
    limits, project = CONFIGS[CONFIG]
    chosen = {row["name"]: row for row in rows([limits])}
    named = {row["name"]: row for row in rows([project])}
    for name in PROJECT_ROWS:
        if name not in named:
            sys.exit(f"{project} has no row {name}")
        chosen[name] = named[name]
    return chosen


def pending(root):
    """The run's open items, as (item, reason), from its own signoff/pending."""
    path = root / "signoff/pending"
    if not path.exists():
        sys.exit(f"{path} is missing")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            sys.exit(f"{path}: unread line '{line}'")
        items.append((parts[0], parts[1].strip()))
    return items


def bare_limit(row):
    """The row's limit without its unit or stretch mark."""
    return limit({key: value for key, value in row.items() if key not in ("unit", "stretch")})


def span(entries):
    """Corners, points and samples that a row's entries cover, in words."""
    if all(entry[0] is None for entry in entries):
        return ", ".join(entry[2][0] for entry in entries)
    corners = [corner for corner in CORNERS if any(entry[0] == corner for entry in entries)]
    text = "every corner" if len(corners) == len(CORNERS) else ", ".join(corners)
    points = {entry[2] for entry in entries}
    samples = {entry[1] for entry in entries} - {None}
    if len(points) > 1:
        text += f", {len(points)} code and tune points"
    if samples:
        text += f", {len(samples)} mismatch samples"
    return text


def spread(row, entries):
    """Min, typ and max cells: min and max over every entry, typ at the typical corner without mismatch."""
    if all(entry[0] is None for entry in entries):
        if len(entries) != 1:
            sys.exit(f"row {row['name']} has {len(entries)} values that name no corner")
        return "n/a", number(entries[0][3]), "n/a"

    def placed(entry):
        return number(entry[3]) + (f" ({where(*entry[:3])})" if len(entries) > 1 else "")

    typical = [entry for entry in entries if entry[0] == TYPICAL and entry[1] is None]
    if not typical:
        middle = "n/a"
    elif len(typical) == 1:
        middle = number(typical[0][3])
    else:
        chosen = worst(row, typical)
        middle = f"{number(chosen[3])} ({where(None, None, chosen[2])})"
    return placed(min(entries, key=lambda entry: entry[3])), middle, placed(max(entries, key=lambda entry: entry[3]))


def source(folder, bench, entries):
    """How a bench's runs held the core, in the datasheet's words."""
    if bench in OWN_NETLISTS:
        if not (folder / "spec" / bench).is_dir():
            sys.exit(f"{folder / 'spec' / bench} is missing")
        return OWN_NETLISTS[bench]
    if not (folder / "spec" / bench).is_dir():
        if all(entry[0] is None for entry in entries):
            return "drawn layout"
        sys.exit(f"{folder / 'spec' / bench} is missing")
    kind = netlist(folder, bench)
    if kind == "mixed":
        sys.exit(f"the {bench} runs do not hold the drawn blocks in one form")
    return "schematic" if kind == "no drawn block" else kind


def bench_source(root, bench):
    """How every run of a bench held the core, in the datasheet's words."""
    return source(root / "build/signoff" / CONFIG, bench, [(TYPICAL, None, (), 0.0)])


def open_rows(root):
    """Names of the rows on the run's pending list."""
    return {item.split(":")[-1] for item, _ in pending(root) if ":spec:" in item}


def electrical(root, run):
    folder = root / "build/signoff" / CONFIG
    found = values(folder)
    waiting = open_rows(root)
    lines, absent = [], []
    for name, row in spec_rows().items():
        entries = found.get(name, [])
        if not entries:
            if name not in waiting:
                sys.exit(f"row {name} has no value in the run and is not on its pending list")
            absent.append(name)
            continue

        # a stretch limit on the figures of a binding row shares that row's line
        bench = row["figure"].split(".")[0]
        stretch = row.get("stretch") and limit(row) != "reported"
        shared = [line for line in lines if stretch and line["entries"] == entries]
        if shared:
            shared[0]["names"].append(name)
            shared[0]["limit"] += f", stretch {bare_limit(row)}"
            continue
        low, middle, high = spread(row, entries)
        lines.append({"names": [name], "about": row["about"][0].upper() + row["about"][1:], "low": low,
                      "middle": middle, "high": high, "unit": row.get("unit", ""),
                      "limit": f"stretch {bare_limit(row)}" if stretch else bare_limit(row), "span": span(entries),
                      "bench": bench, "entries": entries, "source": source(folder, bench, entries)})

    corners = tomllib.loads((ROOT / CONFIGS[CONFIG][0]).read_text())["corner"]
    table = ["| Corner | Process | Supply (V) | Temperature (C) | Passives (res, cap, hbt) |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = {corner.get(kind, "typical") for kind in ("res", "cap", "hbt")}
        passive = passives.pop() if len(passives) == 1 else ", ".join(corner.get(kind, "typical")
                                                                      for kind in ("res", "cap", "hbt"))
        table.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | {passive} |")

    rows_text = ["| Row | Parameter | Min | Typ | Max | Unit | Limit | Covers | Bench | Netlist |", "|---" * 10 + "|"]
    for line in lines:
        rows_text.append(f"| {', '.join(line['names'])} | {line['about']} | {line['low']} | {line['middle']} | "
                         f"{line['high']} | {line['unit']} | {line['limit']} | {line['span']} | {line['bench']} | "
                         f"{line['source']} |")
    text = (f"This section is generated by doc/make_datasheet.py from spec/values.csv of signoff/{CONFIG}.toml "
            f"in {run}. Min and max are taken over every corner, code and tune point and mismatch sample "
            "of the row, with the place named beside them. Typ is the typical corner without mismatch, and where "
            "a row is judged at several code and tune points it is the worst of them, named beside it. "
            "The last column names the drawn blocks that the bench held, as Magic's extraction of their layouts "
            "(with each transistor's fingers merged into one device where it says so) unless it says schematic; "
            "the coils are a lumped model. A figure of the model comes from the "
            "behavioural model, whose parameters the model bench takes from block runs at the same corner with "
            "the drawn analog part extracted; model_agreement "
            "compares it with that bench's own runs of the macro.\n\n" + "\n".join(table) + "\n\n" + "\n".join(rows_text))
    if absent:
        text += "\n\nRows with no value in that run, all on its pending list: " + ", ".join(absent) + "."
    return text


def power(root, run):
    figures = {corner: logged(run_folder(root, "system", corner, None, ()) / "run.log",
                              ("p_active_mw", "p_core_mw", "p_buffer_mw", "f_out_mhz"))
               for corner in CORNERS}
    labels = (("p_active_mw", "Active power from vdd (mW)"), ("p_core_mw", "Core, through its header (mW)"),
              ("p_buffer_mw", "Buffer, bank drivers and logic (mW)"), ("f_out_mhz", "Output frequency (MHz)"))
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for name, label in labels:
        lines.append(f"| {label} | " + " | ".join(number(figures[corner][name]) for corner in CORNERS) + " |")
    return (f"This section is generated by doc/make_datasheet.py from the system bench's run logs in {run}, at "
            f"code 4 and tune 0.6 V after ready, on the {bench_source(root, 'system')}. The macro's power is read from vdd alone, because the divider "
            "loads have their own supply. The row active_power holds the typical corner only.\n\n" + "\n".join(lines))


def noise_terms(folder):
    """White and flicker parts of a pnoise run's estimate at its offset, recomputed from its noise.txt.

    They must add up to the figure that the bench printed, or the table and the log do not belong together.
    """
    required = ("phase", "h_d", "h_c") + tuple(f"s_{current}_{part}" for current in CURRENTS
                                               for part in ("carrier", "offset"))
    table = waveforms.read_waveforms(folder / "noise.txt", required=required)
    carrier = {current: table[f"s_{current}_carrier"] for current in CURRENTS}
    offset = {current: table[f"s_{current}_offset"] for current in CURRENTS}
    cross, _ = cross_spectra(*(carrier[current] for current in CURRENTS))
    excess = {current: np.maximum(offset[current] - carrier[current], 0.0) for current in CURRENTS}
    white = white_terms(table["phase"], table["h_d"], table["h_c"], carrier["dd"], carrier["cc"], cross)
    flicker = flicker_terms(table["phase"], table["h_d"], table["h_c"], excess["pp"], excess["nn"],
                            excess["cc"] - excess["dd"])
    printed = logged(folder / "command.log", ("pn_1mhz_dbc", "pn_white_1mhz_dbc"))
    total = dbc(white.total + flicker.total)
    if abs(total - printed["pn_1mhz_dbc"]) > 0.01 or abs(dbc(white.total) - printed["pn_white_1mhz_dbc"]) > 0.01:
        sys.exit(f"{folder / 'noise.txt'} gives {total:.3f} dBc/Hz, the log {printed['pn_1mhz_dbc']:.3f}")
    return white.total, flicker.total


def phase_noise(root, run):
    rows_by_name = spec_rows()
    found = found_values(root)
    worst_points = {corner: worst_at(found, rows_by_name, "phase_noise", corner) for corner in CORNERS}
    names = ("pn_1mhz_dbc", "pn_dm_1mhz_dbc", "pn_cm_1mhz_dbc", "pn_cross_share", "pn_coil_1mhz_dbc",
             "noise_factor_db", "kvco_mhz_per_v", "pn_tune_1mhz_dbc")
    figures = {}
    for corner, entry in worst_points.items():
        folder = run_folder(root, "pnoise", *entry[:3])
        figures[corner] = logged(folder / "command.log", names)
        white, flicker = noise_terms(folder)
        figures[corner]["white"], figures[corner]["flicker"] = dbc(white), dbc(flicker)
    labels = (("pn_1mhz_dbc", "L(1 MHz), the row's figure (dBc/Hz)"), ("white", "White part (dBc/Hz)"),
              ("flicker", "Flicker part (dBc/Hz)"), ("pn_dm_1mhz_dbc", "Differential part (dBc/Hz)"),
              ("pn_cm_1mhz_dbc", "Common-mode part (dBc/Hz)"), ("pn_cross_share", "Cross term, share of the total"),
              ("pn_coil_1mhz_dbc", "Coil's own loss alone (dBc/Hz)"),
              ("noise_factor_db", "Estimate over the coil alone (dB)"), ("kvco_mhz_per_v", "K_vco (MHz/V)"),
              ("pn_tune_1mhz_dbc", "Tune pin's 1 kOhm source, apart (dBc/Hz)"))
    lines = ["| Worst point | " + " | ".join(f"{corner}, {where(None, None, entry[2])}"
                                              for corner, entry in worst_points.items()) + " |",
             "|---" * (len(CORNERS) + 1) + "|"]
    for name, label in labels:
        lines.append(f"| {label} | " + " | ".join(number(figures[corner][name]) for corner in CORNERS) + " |")
    overall = worst_at(found, rows_by_name, "phase_noise")
    kind = bench_source(root, "pnoise")
    return (f"This section is generated by doc/make_datasheet.py from the pnoise bench's runs in {run}, on the "
            f"{kind}, at the worst of the four code and tune points of each corner. The white and flicker parts are "
            "recomputed from each run's table of ISFs and noise at the bias points, and they add up to the "
            "printed figure. The differential, common-mode and cross parts add up in the same way.\n\n"
            + "\n".join(lines)
            + f"\n\n![Phase-noise estimate against offset]({PHASE_NOISE_PLOT})\n\n"
            f"The plot is drawn by doc/make_datasheet_plots.py from the pnoise run at {where(*overall[:3])}, the "
            f"worst point of the run, on the {kind}. Only the 1 MHz offset is simulated. The curve scales "
            "the white part as 1/f^2 and the flicker part as 1/f^3 from there, so it is an extrapolation of the "
            "estimate, not a simulated spectrum.")


def pushing(root, run):
    figures = {corner: logged(run_folder(root, "pushing", corner, None, ()) / "run.log",
                              ("kpush_mhz_per_v", "ct_per_vdd")) for corner in CORNERS}
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    slope, follow, rejection = {}, {}, {}
    for corner, figure in figures.items():
        if figure["ct_per_vdd"] <= 0 or figure["kpush_mhz_per_v"] == 0:
            sys.exit(f"the pushing run at {corner} reads {figure}")
        slope[corner] = figure["kpush_mhz_per_v"] / figure["ct_per_vdd"]
        follow[corner] = PUSHING_TARGET / abs(slope[corner])
        rejection[corner] = -20 * math.log10(follow[corner])
    table = (("Pushing (MHz/V)", {corner: figures[corner]["kpush_mhz_per_v"] for corner in CORNERS}),
             ("Centre tap per supply volt (V/V)", {corner: figures[corner]["ct_per_vdd"] for corner in CORNERS}),
             ("Frequency per centre-tap volt (MHz/V)", slope),
             (f"Centre tap per supply volt for {PUSHING_TARGET} MHz/V (V/V)", follow),
             (f"Supply rejection of the centre tap for {PUSHING_TARGET} MHz/V (dB)", rejection))
    for label, by_corner in table:
        lines.append(f"| {label} | " + " | ".join(number(by_corner[corner]) for corner in CORNERS) + " |")
    return (f"This section is generated by doc/make_datasheet.py from the pushing bench's run logs in {run}, at "
            "code 4 and tune 0.6 V with vdd 50 mV either side of each corner's supply, on the "
            f"{bench_source(root, 'pushing')}. "
            "The last two lines are what a regulated centre tap would need for the pushing of the first line to "
            f"fall to {PUSHING_TARGET} MHz/V with the frequency per centre-tap volt unchanged.\n\n" + "\n".join(lines))


def wake(root, run):
    rows_by_name = spec_rows()
    found = found_values(root)
    slowest = {corner: worst_at(found, rows_by_name, "wake", corner) for corner in CORNERS}
    ready = {corner: logged(run_folder(root, "system", corner, None, ()) / "run.log",
                            ("ready_after_release_ns",))["ready_after_release_ns"] for corner in CORNERS}
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|",
             "| Wake-up at the slowest point (ns) | "
             + " | ".join(f"{number(entry[3])} ({where(None, None, entry[2])})" for entry in slowest.values()) + " |",
             "| Release to ready, 40 MHz reference, wait = 2 (ns) | "
             + " | ".join(number(ready[corner]) for corner in CORNERS) + " |"]
    overall = worst_at(found, rows_by_name, "wake")
    kind = bench_source(root, "wake")
    if bench_source(root, "system") != kind:
        sys.exit("the wake and system runs hold the core in different forms")
    return (f"This section is generated by doc/make_datasheet.py from the wake bench's figures (100 MHz reference, "
            f"wait = 4) and the system bench's run logs in {run}, on the {kind}.\n\n" + "\n".join(lines)
            + f"\n\n![Wake-up from release to ready]({WAKE_PLOT})\n\n"
            f"The plot is drawn by doc/make_datasheet_plots.py from the wake run at {where(*overall[:3])}, the "
            f"slowest point of the run, on the {kind}. It runs from the fall of core_pd to the rise of "
            "buf_en, which rises with ready. The upper panel shows the differential tank voltage with the "
            "envelope of each cycle's swing, and the lower one each cycle's frequency with the 0.5% window about "
            "the settled value. The line marked wake is the bench's own figure.")


def open_items(root, run):
    lines = ["| Item | State in that run |", "|---|---|"]
    lines += [f"| {item} | {reason} |" for item, reason in pending(root)]
    unmet = []
    for config in CONFIGS:
        report = json.loads((root / "build/signoff" / config / "report.json").read_text())
        for check in report.get("checks", {}).values():
            unmet += [f"{config}:{check_name}" for check_name in
                      (item["name"] for item in check.get("items", []) if item.get("status") == "fail"
                       and not item.get("pending"))]
    text = (f"This section is generated by doc/make_datasheet.py from signoff/pending and the reports in {run}.\n\n"
            + "\n".join(lines) + "\n\n")
    if unmet:
        text += "Failed in that run and not on the pending list: " + ", ".join(unmet) + "."
    else:
        text += "Every check that failed in that run is on the list."
    return text


def model_plot(root, run):
    found = values(root / "build/signoff" / CONFIG)
    lines = ["| Corner | Largest frequency error (%) | At | Swing error (%) | L_dm at code 4 (nH) | C at code 4 (fF) |",
             "|---|---|---|---|---|---|"]
    for corner in corners():
        record = model_record(root, corner)
        worst = max(record["compared"], key=lambda item: abs(item["model_hz"] / item["transistor_hz"] - 1))
        agreement = [entry for entry in entries_of(found, "model_agreement") if entry[0] == corner]
        swing = [entry for entry in entries_of(found, "model_swing_error") if entry[0] == corner]
        if len(agreement) != 1 or len(swing) != 1:
            sys.exit(f"model_agreement or model_swing_error has no single value at {corner}")
        lines.append(f"| {corner} | {agreement[0][3]:.2f} | code {worst['code']}, tune {worst['tune']:.1f} V | "
                     f"{swing[0][3]:.1f} | {record['mid']['inductance'] * 1e9:.3f} | "
                     f"{record['mid']['capacitance'] * 1e15:.1f} |")
    return (f"![Frequency against tune voltage]({TUNING_PLOT})\n\n"
            f"This section and its plot are generated by doc/make_datasheet.py and doc/make_datasheet_plots.py from "
            f"the model bench's runs in {run}. The lines come from the behavioural model at nine tune voltages for "
            f"every code, with its parameters from that bench's block runs at the same corner (design notes, "
            f"Behavioural model). The points are the same bench's runs of the whole macro with the drawn analog part extracted, "
            f"every code at tune 0.6 V and codes 0 and 7 at the tune ends, and the dashed lines the band limits. The "
            f"model's swing is twice its fundamental amplitude, the runs' the peak-to-peak differential swing.\n\n"
            + "\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, required=True, help="project root in which make test ran")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    arguments = parser.parse_args()

    root = arguments.root.resolve()
    run = f"{arguments.run} ({', '.join(verdicts(root))})"
    try:
        sections = {"electrical": electrical(root, run), "power": power(root, run), "wake": wake(root, run),
                    "phase noise": phase_noise(root, run), "pushing": pushing(root, run),
                    "open items": open_items(root, run), "model plot": model_plot(root, run)}
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"make_datasheet: {error}")
    for name, body in sections.items():
        write_section(name, body, DATASHEET)


if __name__ == "__main__":
    main()
