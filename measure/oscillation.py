import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import cli, waveforms

TUNE_ENDS = (0.2, 1.0)
MID_POINT = (4, 0.6)


def _pair(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be one-dimensional and of one length")
    if time.size < 2:
        raise ValueError("fewer than two samples")
    return time, signal


def rising_crossings(time, signal, level=0.0, hysteresis=0.0):
    """Times at which the signal rises through level, interpolated linearly.

    With hysteresis, a crossing counts only if the signal has been below
    level - hysteresis since the last one.
    """
    time, signal = _pair(time, signal)
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0] + 1

    if hysteresis > 0 and index.size:
        armed = np.nonzero(signal < level - hysteresis)[0]
        kept = []
        last = -1
        for i in index:
            k = np.searchsorted(armed, last, side="right")
            if k < armed.size and armed[k] < i:
                kept.append(i)
                last = i
        index = np.array(kept, dtype=int)

    before, after = index - 1, index
    weight = (level - signal[before]) / (signal[after] - signal[before])
    return time[before] + weight * (time[after] - time[before])


def falling_edge(time, signal):
    """First fall of a logic signal through the middle of its range."""
    time, signal = _pair(time, signal)
    high, low = signal.max(), signal.min()
    if high - low < 1e-3:
        raise ValueError("the release signal never changes")
    edges = rising_crossings(time, -signal, level=-(high + low) / 2)
    if edges.size == 0:
        raise ValueError("the release signal has no falling edge")
    return float(edges[0])


def periods(crossings):
    return np.diff(np.asarray(crossings, dtype=float))


def _in_window(crossings, start, stop):
    keep = np.ones(crossings.size, dtype=bool)
    if start is not None:
        keep &= crossings >= start
    if stop is not None:
        keep &= crossings <= stop
    return crossings[keep]


def mean_frequency(time, signal, start=None, stop=None, level=0.0, hysteresis=0.0):
    """Frequency over the whole cycles between the first and last crossing in the window."""
    crossings = rising_crossings(time, signal, level, hysteresis)
    crossings = _in_window(crossings, start, stop)
    if crossings.size < 2:
        raise ValueError("fewer than two rising crossings in the window")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def cycle_frequency(crossings, cycles=1):
    """Frequency of every run of whole cycles, returned with the time each run ends."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size <= cycles:
        return np.array([]), np.array([])
    span = crossings[cycles:] - crossings[:-cycles]
    return crossings[cycles:], cycles / span


def cycle_swing(time, signal, crossings):
    """Peak-to-peak value of every cycle between neighbouring crossings."""
    time, signal = _pair(time, signal)
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        return np.array([])
    bounds = np.searchsorted(time, crossings)
    swings = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        part = signal[first:last + 1]
        swings.append(part.max() - part.min())
    return np.array(swings)


@dataclass
class Wake:
    t_wake: float
    settled: bool
    run_length: float
    swing: float = float("nan")
    frequency: float = float("nan")
    drift: float = float("nan")
    reason: str = ""


def wake_time(time, signal, release, window=20e-9, min_swing=1.2, max_drift=1e-3,
              fraction=0.9, tolerance=5e-3, cycles=1):
    """Time from release until amplitude and frequency stay settled.

    A run that has not settled in its final window reads as its own length
    from release, to keep a core that never starts from passing as a fast one.
    """
    time, signal = _pair(time, signal)
    end = time[-1]
    if not time[0] <= release < end:
        raise ValueError(f"release at {release:.4g} s lies outside the run")
    run_length = end - release
    if run_length < window:
        raise ValueError(f"the run ends {run_length * 1e9:.3g} ns after release, "
                         f"shorter than the {window * 1e9:.3g} ns final window")
    start = end - window
    middle = end - window / 2

    # crossings after release, with 5% of the final swing as hysteresis against ripple
    tail = signal[time >= start]
    hysteresis = 0.05 * (tail.max() - tail.min())
    crossings = rising_crossings(time, signal, hysteresis=hysteresis)
    crossings = crossings[crossings > release]

    # final values
    final = _in_window(crossings, start, None)
    first_half = _in_window(crossings, start, middle)
    second_half = _in_window(crossings, middle, None)
    if min(first_half.size, second_half.size) < 2:
        return Wake(run_length, False, run_length, reason="too few cycles in the final window")
    swing = float(np.mean(cycle_swing(time, signal, final)))
    frequency = (final.size - 1) / (final[-1] - final[0])
    early = (first_half.size - 1) / (first_half[-1] - first_half[0])
    late = (second_half.size - 1) / (second_half[-1] - second_half[0])
    drift = abs(late - early) / frequency
    reason = ""
    if swing < min_swing:
        reason = f"final swing {swing:.3g} Vpp is below {min_swing:.3g} Vpp"
    elif drift >= max_drift:
        reason = f"frequency drifts by {drift * 100:.3g}% in the final window"
    if reason:
        return Wake(run_length, False, run_length, swing, frequency, drift, reason)

    # last cycle that misses either condition
    settle = crossings[0]
    swings = cycle_swing(time, signal, crossings)
    low = np.nonzero(swings < fraction * swing)[0]
    if low.size:
        settle = max(settle, crossings[low[-1] + 1])
    ends, frequencies = cycle_frequency(crossings, cycles)
    off = np.nonzero(np.abs(frequencies - frequency) > tolerance * frequency)[0]
    if off.size:
        settle = max(settle, ends[off[-1]])
    return Wake(settle - release, True, run_length, swing, frequency, drift)


def running_mean(time, signal, width):
    """Mean over a window of the given width centred on each sample, valid where the window fits."""
    time, signal = _pair(time, signal)
    if width <= 0:
        return time, signal
    if width > time[-1] - time[0]:
        raise ValueError(f"the run is shorter than the {width * 1e9:.3g} ns averaging window")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))])
    keep = (time - width / 2 >= time[0]) & (time + width / 2 <= time[-1])
    centres = time[keep]
    upper = np.interp(centres + width / 2, time, area)
    lower = np.interp(centres - width / 2, time, area)
    return centres, (upper - lower) / width


def settled_step(time, signal, release, window=20e-9, average=0.0):
    """Largest departure from release to the end from the mean over the final window.

    The signal is first averaged over a window of width average, so that
    ripple at the oscillation frequency does not count as a step.
    """
    time, signal = _pair(time, signal)
    end = time[-1]
    if not time[0] <= release < end:
        raise ValueError(f"release at {release:.4g} s lies outside the run")
    if end - release < window:
        raise ValueError(f"the run ends {(end - release) * 1e9:.3g} ns after release, "
                         f"shorter than the {window * 1e9:.3g} ns final window")
    final_time, final_signal = _pair(time[time >= end - window], signal[time >= end - window])
    final = np.trapezoid(final_signal, final_time) / (final_time[-1] - final_time[0])

    centres, smooth = running_mean(time, signal, average)
    after = smooth[centres >= release]
    if after.size == 0:
        raise ValueError("no averaged sample after release")
    index = int(np.argmax(np.abs(after - final)))
    return float(after[index] - final), float(centres[centres >= release][index])


def departure_after(time, signal, release, delay, average):
    """Mean of the signal over the window of width average that starts delay after release."""
    time, signal = _pair(time, signal)
    start, stop = release + delay, release + delay + average
    if average <= 0:
        raise ValueError("the averaging window must be longer than zero")
    if not (time[0] <= release and stop <= time[-1]):
        raise ValueError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the run")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_signal = np.interp(window_time, time, signal)
    return float(np.trapezoid(window_signal, window_time) / average)


def largest_terminal_voltage(nodes, pairs):
    """Largest absolute difference over the run between the nodes of any pair, with 0 as ground."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no terminal pairs given")
    best, worst = -1.0, None
    for first, second in pairs:
        high = 0.0 if first == "0" else np.asarray(nodes[first], dtype=float)
        low = 0.0 if second == "0" else np.asarray(nodes[second], dtype=float)
        value = float(np.max(np.abs(np.asarray(high - low))))
        if not np.isfinite(value):
            raise ValueError(f"non-finite voltage between {first} and {second}")
        if value > best:
            best, worst = value, (first, second)
    return best, worst


def tuning_figures(table):
    """Band figures from {(code, tune): (frequency in Hz, swing in Vpp)} for codes 0 to 7."""
    def entry(code, tune):
        for (key_code, key_tune), value in table.items():
            if key_code == code and abs(key_tune - tune) < 1e-6:
                frequency, swing = (float(item) for item in value)
                if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(swing)):
                    raise ValueError(f"bad value at code {code}, tune {tune} V: {value}")
                return frequency, swing
        raise KeyError(f"no run at code {code}, tune {tune} V")

    codes = range(8)
    ends = {code: [entry(code, tune) for tune in TUNE_ENDS] for code in codes}
    frequencies = [frequency for code in codes for frequency, _ in ends[code]]
    swings = [swing for code in codes for _, swing in ends[code]]

    ranges = []
    for code in codes:
        ends_hz = [frequency for frequency, _ in ends[code]]
        ranges.append((min(ends_hz), max(ends_hz)))
    overlap = min(min(high_a, high_b) - max(low_a, low_b)
                  for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]))

    return {
        "f_low_mhz": min(frequencies) / 1e6,
        "f_high_mhz": max(frequencies) / 1e6,
        "overlap_mhz": overlap / 1e6,
        "swing_min_vpp": min(swings),
        "f_mid_mhz": entry(*MID_POINT)[0] / 1e6,
    }


def settled_figures(time, signal, window):
    """Mean frequency and mean swing over the last window of a run."""
    time, signal = _pair(time, signal)
    start = time[-1] - window
    if start < time[0]:
        raise ValueError(f"the run is shorter than the {window * 1e9:.3g} ns window")
    crossings = _in_window(rising_crossings(time, signal), start, None)
    if crossings.size < 3:
        raise ValueError("fewer than two whole cycles in the window")
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
    return frequency, float(np.mean(cycle_swing(time, signal, crossings)))


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _signal(arguments, data):
    return waveforms.signal_of(data, arguments.plus, arguments.minus, arguments.signal)


def _pairs(texts):
    pairs = []
    for text in texts:
        parts = text.split(":")
        if len(parts) != 2 or not all(parts):
            raise ValueError(f"terminal pair {text!r} is not of the form NODE:NODE")
        pairs.append(tuple(parts))
    return pairs


def _release(arguments, data):
    if arguments.release is not None:
        return arguments.release
    if arguments.release_signal is not None:
        return falling_edge(data[data.scale], data[arguments.release_signal])
    raise ValueError("give --release or --release-signal")


def _wake(arguments):
    data = waveforms.read_waveforms(waveforms.run_path(arguments.file))
    time = data[data.scale]
    release = _release(arguments, data)
    result = wake_time(time, _signal(arguments, data), release, cycles=arguments.cycles)
    if not result.settled:
        print(f"not settled: {result.reason}", file=sys.stderr)
    _print("t_wake_ns", result.t_wake * 1e9)
    if arguments.pair:
        _print("vmax_v", largest_terminal_voltage(data, _pairs(arguments.pair))[0])


def _vmax(arguments):
    data = waveforms.read_waveforms(waveforms.run_path(arguments.file))
    _print(arguments.name, largest_terminal_voltage(data, _pairs(arguments.pair))[0])


def _step(arguments):
    data = waveforms.read_waveforms(waveforms.run_path(arguments.file))
    step, _ = settled_step(data[data.scale], _signal(arguments, data), _release(arguments, data), arguments.window,
                           arguments.average)
    _print(arguments.name, abs(step) * 1e3)


def _departure(arguments):
    data = waveforms.read_waveforms(waveforms.run_path(arguments.file))
    time = data[data.scale]
    release = _release(arguments, data)
    values = [departure_after(time, waveforms.signal_of(data, node, reference), release, arguments.delay,
                              arguments.average) for node, reference in _pairs(arguments.pair)]
    _print(arguments.name, max(abs(value) for value in values) * 1e3)


def _tuning(arguments):
    table = {}
    runs = [(code, tune) for code in range(8) for tune in TUNE_ENDS] + [MID_POINT]
    for code, tune in runs:
        path = waveforms.run_path(arguments.template.format(code=code, tune=f"{tune:.1f}"))
        data = waveforms.read_waveforms(path)
        table[(code, tune)] = settled_figures(data[data.scale], _signal(arguments, data),
                                              arguments.window)
    for name, value in tuning_figures(table).items():
        _print(name, value)


def _freq(arguments):
    data = waveforms.read_waveforms(waveforms.run_path(arguments.file))
    frequency = mean_frequency(data[data.scale], _signal(arguments, data),
                               arguments.start, arguments.stop)
    _print(arguments.name, frequency / 1e6)


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure.oscillation")
    commands = parser.add_subparsers(dest="command", required=True)

    def signal_options(command):
        command.add_argument("--plus", default="tank_p")
        command.add_argument("--minus", default="tank_n")
        command.add_argument("--signal", help="one vector in place of plus minus minus")

    wake = commands.add_parser("wake", help="t_wake_ns, and vmax_v with --pair")
    wake.add_argument("file")
    wake.add_argument("--release", type=float, help="release time in s")
    wake.add_argument("--release-signal", help="vector whose falling edge is the release")
    wake.add_argument("--cycles", type=int, choices=(1, 2), default=1)
    wake.add_argument("--pair", action="append", default=[], metavar="NODE:NODE")
    signal_options(wake)
    wake.set_defaults(run=_wake)

    vmax = commands.add_parser("vmax", help="vmax_v")
    vmax.add_argument("file")
    vmax.add_argument("--pair", action="append", required=True, metavar="NODE:NODE")
    vmax.add_argument("--name", default="vmax_v")
    vmax.set_defaults(run=_vmax)

    step = commands.add_parser("step", help="largest departure after release from the final mean, in mV")
    step.add_argument("file")
    step.add_argument("--release", type=float, help="release time in s")
    step.add_argument("--release-signal", help="vector whose falling edge is the release")
    step.add_argument("--window", type=float, default=20e-9, help="final window in s")
    step.add_argument("--average", type=float, default=0.0, help="running-mean width in s")
    step.add_argument("--name", default="step_mv")
    signal_options(step)
    step.set_defaults(run=_step)

    departure = commands.add_parser("departure", help="largest mean of NODE less REFERENCE in a window after "
                                    "release, in mV")
    departure.add_argument("file")
    departure.add_argument("--release", type=float, help="release time in s")
    departure.add_argument("--release-signal", help="vector whose falling edge is the release")
    departure.add_argument("--delay", type=float, required=True, help="window start after release in s")
    departure.add_argument("--average", type=float, required=True, help="window width in s")
    departure.add_argument("--pair", action="append", required=True, metavar="NODE:REFERENCE")
    departure.add_argument("--name", default="departure_mv")
    departure.set_defaults(run=_departure)

    tuning = commands.add_parser("tuning", help="band, overlap and swing figures")
    tuning.add_argument("template", help="file name with {code} and {tune}, such as tune_{code}_{tune}.txt")
    tuning.add_argument("--window", type=float, default=5e-9, help="final window in s")
    signal_options(tuning)
    tuning.set_defaults(run=_tuning)

    freq = commands.add_parser("freq", help="mean frequency in MHz")
    freq.add_argument("file")
    freq.add_argument("--start", type=float)
    freq.add_argument("--stop", type=float)
    freq.add_argument("--name", default="f_mhz")
    signal_options(freq)
    freq.set_defaults(run=_freq)
    return parser


def main(argv=None):
    return cli.run(_parser(), argv)


if __name__ == "__main__":
    sys.exit(main())
