"""Draw the datasheet's plots from the folders of one complete signoff run.

    python3 doc/make_datasheet_plots.py --root CLONE

CLONE is the project root in which `make test` ran. The captions are written by doc/make_datasheet.py.
"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from generated import ROOT, logged  # noqa: E402
from make_datasheet import (CONFIG, PHASE_NOISE_PLOT, TUNING_PLOT, WAKE_PLOT, corners, found_values,  # noqa: E402
                            model_record, noise_terms, run_folder, source, spec_rows, where, worst_at)
from make_plots import wake_plot  # noqa: E402

SIZE = (7.5, 5)
OFFSET = 1e6


def phase_noise_plot(root, output):
    rows = spec_rows()
    found = found_values(root)
    corner, sample, point, value = worst_at(found, rows, "phase_noise")
    folder = run_folder(root, "pnoise", corner, sample, point)
    white, flicker = noise_terms(folder)
    kind = source(root / "build/signoff" / CONFIG, "pnoise", found["phase_noise"])

    offsets = np.logspace(5, 7, 201)
    white_part = white * (OFFSET / offsets) ** 2
    flicker_part = flicker * (OFFSET / offsets) ** 3
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(offsets, 10 * np.log10(white_part + flicker_part), label="estimate")
    axis.semilogx(offsets, 10 * np.log10(white_part), "--", lw=0.8, label="white part, 1/f^2")
    axis.semilogx(offsets, 10 * np.log10(flicker_part), ":", lw=0.8, label="flicker part, 1/f^3")
    axis.plot([OFFSET], [value], "o", color="C0", label=f"simulated, {value:.1f} dBc/Hz")
    for name, marker in (("phase_noise", "v"), ("phase_noise_low", "1")):
        axis.plot([OFFSET], [rows[name]["max"]], marker, color="C3", ms=8,
                  label=f"{name}, at most {rows[name]['max']:g} dBc/Hz")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7)
    axis.set_title(f"Phase-noise estimate at {where(corner, sample, point)} ({kind}), scaled from 1 MHz",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def wake_to_ready_plot(root, output):
    found = found_values(root)
    corner, sample, point, value = worst_at(found, spec_rows(), "wake")
    folder = run_folder(root, "wake", corner, sample, point)
    t_wake = logged(folder / "post.log", ("t_wake_ns",))["t_wake_ns"]
    if abs(t_wake - value) > 1e-4 * max(abs(value), 1):
        sys.exit(f"{folder / 'post.log'} reads {t_wake} ns against {value} ns in values.csv")
    kind = source(root / "build/signoff" / CONFIG, "wake", found["wake"])
    wake_plot(folder / "wake.txt", output, f"Wake-up at {where(corner, sample, point)}, release to ready ({kind})",
              SIZE, t_wake * 1e-9)
    plt.close("all")


def tuning_plot(root, output):
    rows = spec_rows()
    names = corners()
    figure, axes = plt.subplots(1, len(names), figsize=(9, 4), sharey=True)
    for axis, corner in zip(axes, names):
        record = model_record(root, corner)
        tunes = record["records"]["tune"]
        for code in range(8):
            axis.plot(tunes, np.array(record["records"]["frequency"][str(code)]) / 1e9, lw=1, color=f"C{code}",
                      label=f"code {code}")
        measured = record["compared"]
        axis.plot([item["tune"] for item in measured], [item["transistor_hz"] / 1e9 for item in measured], "k.",
                  ms=4, label="macro, drawn blocks extracted")
        for name in ("band_low", "band_high"):
            limit = rows[name].get("max", rows[name].get("min"))
            axis.axhline(limit / 1e3, color="0.5", ls="--", lw=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(True, color="0.9")
    axes[0].set_ylabel("frequency (GHz)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=6, loc="lower center", ncol=len(labels), frameon=False)
    figure.suptitle("Behavioural model, nine tune voltages a code; points from the model bench's runs of the macro",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, required=True, help="project root in which make test ran")
    arguments = parser.parse_args()

    root = arguments.root.resolve()
    try:
        phase_noise_plot(root, ROOT / "doc" / PHASE_NOISE_PLOT)
        wake_to_ready_plot(root, ROOT / "doc" / WAKE_PLOT)
        tuning_plot(root, ROOT / "doc" / TUNING_PLOT)
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"make_datasheet_plots: {error}")


if __name__ == "__main__":
    main()
