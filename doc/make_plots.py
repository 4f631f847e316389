"""Draw the datasheet plots from signoff sim runs of the wake and tuning benches at typical.

Run first:
    signoff sim signoff/hinco.toml wake --corner typical --samples 0 --at code=0,7 --at vtune=0.2,1.0
    signoff sim signoff/hinco.toml tuning --corner typical --samples 0
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import oscillation, waveforms  # noqa: E402

RUNS = ROOT / "build/signoff"
WAKE = RUNS / "hinco.sim.wake/spec/wake/typical_code_0.0_vtune_0.2/wake.txt"
TUNING = RUNS / "hinco.sim.tuning/spec/tuning/typical"


def wake_plot(wake=WAKE, output=ROOT / "doc/wake_typical.png",
              title="Wake-up at typical, code 0, tune 0.2 V (schematic)", size=(6, 4.5), t_wake=None):
    """The first 12 ns after release, or with t_wake (s after release) the whole wake-up to buf_en's rise.

    The longer plot draws the tank as the envelope of each cycle's swing and marks the wake-up time and buf_en.
    """
    data = waveforms.read_waveforms(wake)
    time = data[data.scale]
    release = oscillation.falling_edge(time, data["xdut.core_pd"])
    differential = data["tank_p"] - data["tank_n"]
    crossings = oscillation.rising_crossings(time, differential, hysteresis=0.1)
    crossings = crossings[crossings > release]
    frequency = 1e-6 / np.diff(crossings)
    stop = 12e-9
    if t_wake is not None:
        ready = oscillation.falling_edge(time, -data["xdut.buf_en"]) - release
        stop = ready + 2e-9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=size, sharex=True)
    window = (time > release - 1e-9) & (time < release + stop)
    after = (time[window] - release) * 1e9
    if t_wake is None:
        top.plot(after, differential[window], lw=0.6, label="tank_p - tank_n")
    else:
        # the cycles of 40 ns would fill the panel, so the envelope stands for them
        swing = oscillation.cycle_swing(time, differential, crossings) / 2
        middle = ((crossings[1:] + crossings[:-1]) / 2 - release) * 1e9
        top.fill_between(middle, -swing, swing, color="0.75", lw=0, label="tank_p - tank_n, envelope")
    top.plot(after, data["ct"][window], label="ct")
    top.plot(after, data["xdut.xana.xkick_pulse"][window], label="kick pulse")
    top.set_ylabel("V")
    bottom.plot((crossings[1:] - release) * 1e9, frequency, ".-", ms=2)
    settled = np.mean(frequency[-50:])
    bottom.axhspan(settled * 0.995, settled * 1.005, color="0.9")
    bottom.set_ylim(settled * 0.98, settled * 1.02)
    if t_wake is not None:
        for axis in (top, bottom):
            axis.axvline(t_wake * 1e9, color="C3", ls="--", lw=0.8, label="wake")
            axis.axvline(ready * 1e9, color="C2", ls=":", lw=0.8, label="buf_en, ready")
    top.legend(loc="lower right", fontsize=7)
    bottom.set_xlim(-1, round(stop * 1e9, 6))
    bottom.set_ylabel("cycle frequency (MHz)")
    bottom.set_xlabel("time after core_pd falls (ns)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def tuning_plot():
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for tune, marker in ((0.2, "v"), (1.0, "^")):
        codes, frequencies = [], []
        for code in range(8):
            data = waveforms.read_waveforms(TUNING / f"tune_{code}_{tune:.1f}.txt")
            time = data[data.scale]
            signal = data["tank_p"] - data["tank_n"]
            frequency, _ = oscillation.settled_figures(time, signal, 4e-9)
            codes.append(code)
            frequencies.append(frequency / 1e9)
        axis.plot(codes, frequencies, marker + "-", label=f"tune {tune} V")
    axis.axhspan(4.8, 5.2, color="0.9", label="band")
    axis.set_xlabel("code")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=7)
    axis.set_title("Tuning at typical (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning_typical.png", dpi=80)


if __name__ == "__main__":
    wake_plot()
    tuning_plot()
