import argparse
import sys

import numpy as np

from measure import cli, waveforms
from measure.oscillation import cycle_swing, rising_crossings


def _impedance(frequency, impedance):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise ValueError("frequency and impedance must be one-dimensional and of one length")
    if not np.iscomplexobj(impedance):
        raise ValueError("the impedance must be complex (real and imaginary columns)")
    if frequency.size < 4:
        raise ValueError("fewer than four frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not increasing")
    if not np.all(np.isfinite(impedance)):
        raise ValueError("the impedance holds NaN or infinity")
    return frequency, impedance


def resonance(frequency, impedance, near=None):
    """Resonance frequency and Q of a parallel resonance in complex Z(f).

    f0 is the zero of the phase next to the peak of |Z|, and Q is taken from
    the phase slope there, Q = (f0 / 2) |d phase / d f|.
    """
    frequency, impedance = _impedance(frequency, impedance)

    # peak of |Z|, the local maximum next to near if given
    magnitude = np.abs(impedance)
    if near is None:
        peak = int(np.argmax(magnitude))
    else:
        inner = np.nonzero((magnitude[1:-1] >= magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:]))[0] + 1
        if inner.size == 0:
            raise ValueError("no peak of |Z| inside the sweep")
        peak = int(inner[np.argmin(np.abs(frequency[inner] - near))])

    # flip Z when the source was written the other way round
    if impedance[peak].real < 0:
        impedance = -impedance
    phase = np.unwrap(np.angle(impedance))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))

    falling = np.nonzero((phase[:-1] >= 0) & (phase[1:] < 0))[0]
    if falling.size == 0:
        raise ValueError("the phase never falls through zero, so there is no parallel resonance")
    left = int(falling[np.argmin(np.abs(falling + 0.5 - peak))])
    if max(magnitude[left], magnitude[left + 1]) < magnitude[peak] / np.sqrt(2):
        raise ValueError("the phase zero lies outside the -3 dB band of the peak of |Z|")

    # fit f tan(phase) = a f^2 + b, exact for a parallel RLC, with f0^2 = -b / a and Q = -a f0
    first = min(max(left - 1, 0), frequency.size - 4)
    points = np.arange(first, first + 4)
    points = points[(np.abs(phase[points]) < 1.25) | (points == left) | (points == left + 1)]
    x = (frequency[points] / frequency[left]) ** 2
    y = frequency[points] / frequency[left] * np.tan(phase[points])
    a, b = np.polyfit(x, y, 1)
    if not (a < 0 < b):
        raise ValueError("the phase near the zero does not fall as a parallel resonance")
    f0 = frequency[left] * np.sqrt(-b / a)
    return float(f0), float(-a * np.sqrt(-b / a))


def mode_ratio(frequency_cm, impedance_cm, frequency_dm, impedance_dm):
    """Common-mode over differential-mode resonance, as a ratio of frequencies."""
    return resonance(frequency_cm, impedance_cm)[0] / resonance(frequency_dm, impedance_dm)[0]


def resonance_to_oscillation(frequency_cm, impedance_cm, oscillation):
    """Common-mode resonance over twice the oscillation frequency, 1.0 when it sits exactly at 2 f0."""
    if not (np.isfinite(oscillation) and oscillation > 0):
        raise ValueError("the oscillation frequency must be finite and positive")
    return resonance(frequency_cm, impedance_cm)[0] / (2 * oscillation)


def loop_gain(frequency, admittance_pair, admittance_rest, at):
    """Small-signal loop gain of the pair, its negative conductance over the rest of the tank's, at a frequency."""
    frequency, admittance_pair = _impedance(frequency, admittance_pair)
    _, admittance_rest = _impedance(frequency, admittance_rest)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.4g} Hz lies outside the sweep")
    negative = -np.interp(at, frequency, admittance_pair.real)
    rest = np.interp(at, frequency, admittance_rest.real)
    if not rest > 0:
        raise ValueError("the tank without the pair shows no loss")
    return float(negative / rest)


def _cycle_mean(time, values):
    return np.trapezoid(values, time) / (time[-1] - time[0])


def oscillation_figures(time, plus, minus, start, current=None):
    """Frequency, swing and common-mode figures of a settled oscillation after start.

    Everything is taken over the whole cycles between the first and last rising
    crossing of plus - minus, so the common mode's 2 f0 amplitude is the
    Fourier coefficient over an exact number of periods.
    """
    time = np.asarray(time, dtype=float)
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    if plus.shape != time.shape or minus.shape != time.shape:
        raise ValueError("the node voltages do not match the time axis")
    crossings = rising_crossings(time, plus - minus)
    crossings = crossings[crossings >= start]
    if crossings.size < 5:
        raise ValueError(f"only {crossings.size} rising crossings after {start:.4g} s")
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])

    # whole cycles, with the crossings themselves as the ends
    inside = (time > crossings[0]) & (time < crossings[-1])
    grid = np.concatenate([[crossings[0]], time[inside], [crossings[-1]]])
    common = np.interp(grid, time, (plus + minus) / 2)
    second = 2 * _cycle_mean(grid, common * np.exp(-2j * np.pi * 2 * frequency * grid))
    figures = {
        "f_osc_mhz": frequency / 1e6,
        "swing_vpp": float(np.mean(cycle_swing(time, plus - minus, crossings))),
        "cm_2f0_v": float(abs(second)),
        "vdrain_min_v": float(min(np.interp(grid, time, plus).min(), np.interp(grid, time, minus).min())),
    }
    if current is not None:
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise ValueError("the current does not match the time axis")
        figures["i_core_ma"] = float(_cycle_mean(grid, np.interp(grid, time, current))) * 1e3
    if not all(np.isfinite(value) for value in figures.values()):
        raise ValueError("a figure of the oscillation is not finite")
    return figures


def _impedance_column(data, name):
    if name is not None:
        return data[name]
    complex_columns = [key for key, value in data.items() if np.iscomplexobj(value)]
    if len(complex_columns) != 1:
        raise ValueError(f"{data.path}: give --signal, the file has {len(complex_columns)} complex vectors")
    return data[complex_columns[0]]


def _read(path, name):
    data = waveforms.read_waveforms(waveforms.run_path(path), min_rows=4)
    return data[data.scale], _impedance_column(data, name)


def _ratio(arguments):
    ratio = mode_ratio(*_read(arguments.cm, arguments.cm_signal), *_read(arguments.dm, arguments.dm_signal))
    print(f"w_ratio_code{arguments.code} = {ratio:.6g}")


def _oscillating(arguments):
    data = waveforms.read_waveforms(waveforms.run_path(arguments.osc))
    current = None if arguments.current is None else data[arguments.current]
    figures = oscillation_figures(data[data.scale], waveforms.voltage(data, arguments.plus),
                                  waveforms.voltage(data, arguments.minus), arguments.start, current)
    figures["w_cm_over_2f0"] = resonance_to_oscillation(*_read(arguments.cm, arguments.cm_signal),
                                                        figures["f_osc_mhz"] * 1e6)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _q(arguments):
    _, q = resonance(*_read(arguments.file, arguments.signal), near=arguments.near)
    print(f"q_{arguments.mode} = {q:.6g}")


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure.tank")
    commands = parser.add_subparsers(dest="command", required=True)

    ratio = commands.add_parser("ratio", help="w_ratio_codeN from a CM and a DM impedance file")
    ratio.add_argument("--cm", required=True)
    ratio.add_argument("--dm", required=True)
    ratio.add_argument("--code", type=int, required=True, choices=range(8))
    ratio.add_argument("--cm-signal")
    ratio.add_argument("--dm-signal")
    ratio.set_defaults(run=_ratio)

    oscillating = commands.add_parser("oscillating", help="w_cm_over_2f0 from a CM impedance file and a transient")
    oscillating.add_argument("--cm", required=True)
    oscillating.add_argument("--osc", required=True, help="transient of the oscillating tank")
    oscillating.add_argument("--plus", required=True)
    oscillating.add_argument("--minus", required=True)
    oscillating.add_argument("--start", type=float, required=True, help="start of the settled part in s")
    oscillating.add_argument("--current", help="vector of the core current into the centre tap, in A")
    oscillating.add_argument("--cm-signal")
    oscillating.set_defaults(run=_oscillating)

    q = commands.add_parser("q", help="q_dm or q_cm from one impedance file")
    q.add_argument("file")
    q.add_argument("--mode", required=True, choices=("dm", "cm"))
    q.add_argument("--signal")
    q.add_argument("--near", type=float, help="take the peak nearest this frequency in Hz")
    q.set_defaults(run=_q)
    return parser


def main(argv=None):
    return cli.run(_parser(), argv)


if __name__ == "__main__":
    sys.exit(main())
