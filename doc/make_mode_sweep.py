"""Sweep the coils' coupling k so that the common-mode resonance sits at 0.8 to 1.2 times twice the oscillation.

The shipped k gives the ratio near 1.0, and the other four points are set from it.

Each k runs the tank bench and the pnoise bench at typical, code 4, tune 0.6 V, with coils of that k in place of
cells/hinco_coils.sp, and the table and plot go into the design notes. Failed runs are recorded as failed.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from generated import ROOT, sim, write_section

RATIOS = (0.8, 0.9, 1.1, 1.2)
L_DM = 4.7e-9
Q = 12
W0 = 2 * math.pi * 5e9
FOLDER = ROOT / "build/mode_sweep"
PLOT = ROOT / "doc/mode_sweep.png"
COLUMNS = (("w_cm_over_2f0", "w_cm / 2 w_osc", "{:.3f}"), ("f_osc_mhz", "f_osc (MHz)", "{:.0f}"),
           ("swing_vpp", "swing (Vpp)", "{:.2f}"), ("cm_2f0_v", "CM at 2 f0 (V)", "{:.3f}"),
           ("vdrain_min_v", "lowest drain (V)", "{:.3f}"), ("i_core_ma", "core current (mA)", "{:.2f}"),
           ("pn_1mhz_dbc", "L(1 MHz) (dBc/Hz)", "{:.1f}"))


def coils(k):
    """Coils of coupling k with Q = 12 in both modes, as cells/hinco_coils.sp builds them below k = 1/3.

    Above 1/3 the series r alone would leave the differential Q above 12, so r sets the common-mode Q and a
    shunt across the drains brings the differential Q down to 12.
    """
    half = L_DM / (2 * (1 + k))
    lines = [".subckt hinco_coils tank_p tank_n ct", f"l1 tank_p mid_p {half:.6e}", f"l2 mid_n tank_n {half:.6e}",
             f"kmut l1 l2 {k:.4f}"]
    if k < 1 / 3:
        series = W0 * half * (1 + k) / Q
        lead = W0 * half * (1 - k) / Q - series / 2
    else:
        series = W0 * half * (1 - k) / (Q / 2)
        lead = 1e-3
        q_series = W0 * half * (1 + k) / series
        lines.append(f"rshunt tank_p tank_n {W0 * L_DM / (1 / Q - 1 / q_series):.6e}")
    lines += [f"r1 mid_p tap {series:.6e}", f"r2 tap mid_n {series:.6e}", f"rlead tap ct {lead:.6e}", ".ends hinco_coils"]
    return "\n".join(lines) + "\n"


def coupling_for(ratio, k_now, ratio_now):
    """k that moves the common-mode resonance from ratio_now to ratio, with w_cm in proportion to sqrt((1 + k) / (1 - k))."""
    x = (1 + k_now) / (1 - k_now) * (ratio / ratio_now) ** 2
    return (x - 1) / (x + 1)


def point(k):
    name = f"k_{k:.4f}"
    path = FOLDER / f"{name}.sp"
    path.write_text(coils(k))
    option = ["-D", f"coils={path.relative_to(ROOT)}", "-j", "1"]
    figures = {"k": k}
    for bench, extra in (("tank", []), ("pnoise", ["--at", "code=4", "--at", "vtune=0.6"])):
        try:
            runs = sim(bench, "typical", *option, "--out", str(FOLDER / f"{name}_{bench}"), *extra)
        except SystemExit as failure:
            figures[f"{bench}_failed"] = str(failure).splitlines()[0]
            continue
        for values in runs.values():
            figures.update(values)
    return figures


def current_k():
    for line in (ROOT / "cells/hinco_coils.sp").read_text().splitlines():
        if line.startswith(".param kc="):
            return float(line.split("=")[1])
    sys.exit("cells/hinco_coils.sp sets no kc")


def table(results):
    rows = ["| k | " + " | ".join(label for _, label, _ in COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for result in results:
        cells = [f"{result['k']:.3f}"]
        for key, _, form in COLUMNS:
            cells.append(form.format(result[key]) if key in result else "failed")
        rows.append("| " + " | ".join(cells) + " |")
    failures = [f"{result['k']:.3f}: {result[key]}" for result in results for key in result if key.endswith("_failed")]
    notes = "\n\nFailed runs: " + "; ".join(failures) + "." if failures else ""
    return "\n".join(rows) + notes


def plot(results):
    done = [result for result in results if all(key in result for key, _, _ in COLUMNS)]
    ratio = [result["w_cm_over_2f0"] for result in done]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    top.plot(ratio, [result["pn_1mhz_dbc"] for result in done], "o-", label="total")
    for key, label in (("pn_dm_1mhz_dbc", "differential part"), ("pn_cm_1mhz_dbc", "common-mode part")):
        if all(key in result for result in done):
            top.plot(ratio, [result[key] for result in done], "s--", ms=3, lw=0.8, label=label)
    top.set_ylabel("L(1 MHz) (dBc/Hz)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(ratio, [result["cm_2f0_v"] for result in done], "o-", label="CM amplitude at 2 f0")
    bottom.plot(ratio, [result["vdrain_min_v"] for result in done], "s-", label="lowest drain")
    bottom.set_xlabel("common-mode resonance / twice the oscillation")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.suptitle("Mode-ratio sweep, typical, code 4, tune 0.6 V (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=90)


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    reference = point(current_k())
    if "w_cm_over_2f0" not in reference:
        sys.exit(f"the tank bench failed at the shipped k: {reference}")
    couplings = [coupling_for(ratio, reference["k"], reference["w_cm_over_2f0"]) for ratio in RATIOS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(point, couplings))
    results.append(reference)
    results.sort(key=lambda result: result["k"])
    plot(results)
    body = ("This table is generated by doc/make_mode_sweep.py (`make mode-sweep`) from the tank and pnoise benches "
            f"at typical, code 4, tune 0.6 V, on the schematic, with the shipped k of {reference['k']:.3f} in the middle "
            "row and the others from coils of the same L_dm and Q.\n\n" + table(results))
    write_section("mode sweep", body)
    print(table(results))


if __name__ == "__main__":
    main()
