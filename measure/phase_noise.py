import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import cli, waveforms
from measure.oscillation import rising_crossings

TWO_PI = 2 * np.pi


@dataclass
class Isf:
    phase: np.ndarray
    h: np.ndarray
    dphi: np.ndarray
    period: np.ndarray


def isf_from_injections(time, signal, injections, dq, fit_crossings=3, gap_cycles=3, level=0.0, width=0.0):
    """Phase sensitivity h = dphi / dq (rad/C) of every charge injection.

    A positive dq raises the signal. A positive dphi is an advance, in which
    the crossings after the injection come earlier than the line fitted to
    the crossings before it predicts. The phase of an injection runs from 0
    to 2 pi after the last rising crossing before it. Injections are pulses
    of the given width centred on their times, and a crossing inside a pulse
    counts as one after it.
    """
    injections = np.atleast_1d(np.asarray(injections, dtype=float))
    if injections.ndim != 1 or injections.size == 0:
        raise ValueError("no injection times")
    if np.any(np.diff(injections) <= 0):
        raise ValueError("injection times are not increasing")
    if not np.isfinite(dq) or dq == 0:
        raise ValueError("the injected charge must be finite and non-zero")
    if fit_crossings < 2 or gap_cycles < 0:
        raise ValueError("a fit needs two crossings or more, and the gap cannot be negative")
    crossings = rising_crossings(time, signal, level)

    phases, steps, sensitivity, periods = [], [], [], []
    if not width >= 0:
        raise ValueError("the pulse width cannot be negative")
    for k, moment in enumerate(injections):
        count = int(np.searchsorted(crossings, moment - width / 2))
        before = np.arange(count - fit_crossings, count)
        after = np.arange(count + gap_cycles, count + gap_cycles + fit_crossings)

        # windows clear of the start, the end and the neighbouring injections
        if before[0] < 0:
            raise ValueError(f"injection {k} at {moment:.4g} s has fewer than {fit_crossings} crossings before it")
        if k > 0 and before[0] < np.searchsorted(crossings, injections[k - 1]) + gap_cycles:
            raise ValueError(f"injection {k} at {moment:.4g} s follows the one before too closely")
        if after[-1] >= crossings.size:
            raise ValueError(f"injection {k} at {moment:.4g} s has too few crossings after it")
        if k + 1 < injections.size and crossings[after[-1]] >= injections[k + 1]:
            raise ValueError(f"injection {k} at {moment:.4g} s is followed too closely by the next")

        # one period shared by both lines
        cycle = np.concatenate([before, after]) - (count - 1)
        design = np.column_stack([cycle < 0.5, cycle > 0.5, cycle]).astype(float)
        start, start_after, period = np.linalg.lstsq(
            design, crossings[np.concatenate([before, after])], rcond=None)[0]
        dphi = -TWO_PI * (start_after - start) / period

        phases.append(np.mod(TWO_PI * (moment - start) / period, TWO_PI))
        steps.append(dphi)
        sensitivity.append(dphi / dq)
        periods.append(period)
    return Isf(np.array(phases), np.array(sensitivity), np.array(steps), np.array(periods))


def cycle_average(phase, values):
    """Average over one cycle of values sampled at the given phases.

    The trapezoid rule wraps around from the last phase to the first, and
    equally spaced phases then give the plain mean.
    """
    phase = np.mod(np.asarray(phase, dtype=float), TWO_PI)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size == 0:
        raise ValueError("phases and values must be one-dimensional and of one length")
    order = np.argsort(phase, kind="stable")
    phase = np.append(phase[order], phase[order[0]] + TWO_PI)
    values = np.append(values[order], values[order[0]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(phase)) / TWO_PI)


def _checked(h, psd, offset, what):
    h = np.asarray(h, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if h.shape != psd.shape:
        raise ValueError(f"{h.size} ISF values against {psd.size} {what} values")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(psd))):
        raise ValueError(f"the ISF or the {what} holds NaN or infinity")
    if np.any(psd < 0):
        raise ValueError(f"a {what} PSD is negative")
    if not offset > 0:
        raise ValueError("the offset must be positive")
    return h, psd


def phase_noise_dbc(phase, h, device_psd, stationary_psd=0.0, offset=1e6):
    """Phase noise in dBc/Hz from white cyclostationary noise.

    L = 10 log10(avg(h^2 S) / (2 (2 pi offset)^2)) is the 1/f^2 result of
    Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
    Oscillators" (IEEE JSSC, 1998), with h = Gamma / q_max. S is the
    single-sided differential noise current PSD into the tank (A^2/Hz) at the
    bias point of each phase, and the stationary part is added at every phase.
    """
    h, total = _checked(h, np.asarray(device_psd, dtype=float) + stationary_psd, offset, "noise")
    weighted = cycle_average(phase, h ** 2 * total)
    if weighted <= 0:
        raise ValueError("the weighted noise is zero")
    return float(10 * np.log10(weighted / (2 * (TWO_PI * offset) ** 2)))


def cross_spectra(s_pp, s_nn, s_dd, s_cc, tolerance=1e-3):
    """Re S_dc and Re S_pn at every phase from the PSDs of i_p, i_n, i_d and i_c.

    i_d = (i_p - i_n) / 2 and i_c = (i_p + i_n) / 2, so S_pp + S_nn must equal
    2 (S_dd + S_cc). A larger mismatch than the tolerance, relative to
    S_pp + S_nn, means the four lists do not belong together.
    """
    spectra = [np.asarray(values, dtype=float) for values in (s_pp, s_nn, s_dd, s_cc)]
    if spectra[0].ndim != 1 or spectra[0].size == 0 or any(values.shape != spectra[0].shape for values in spectra):
        raise ValueError("the four noise lists must be one-dimensional and of one length")
    if not all(np.all(np.isfinite(values)) for values in spectra):
        raise ValueError("a noise list holds NaN or infinity")
    if any(np.any(values < 0) for values in spectra):
        raise ValueError("a noise PSD is negative")
    s_pp, s_nn, s_dd, s_cc = spectra
    mismatch = np.abs(s_pp + s_nn - 2 * (s_dd + s_cc))
    if np.any(mismatch > tolerance * (s_pp + s_nn)):
        worst = int(np.argmax(mismatch / np.maximum(s_pp + s_nn, np.finfo(float).tiny)))
        raise ValueError(f"S_pp + S_nn differs from 2 (S_dd + S_cc) at point {worst}")
    return (s_pp - s_nn) / 4, s_cc - s_dd


@dataclass
class Terms:
    """Phase noise as plain ratios per Hz: differential, common-mode and cross parts."""
    dm: float
    cm: float
    cross: float

    @property
    def total(self):
        return self.dm + self.cm + self.cross

    def __add__(self, other):
        return Terms(self.dm + other.dm, self.cm + other.cm, self.cross + other.cross)


def _lists(phase, h_d, h_c, spectra, offset):
    phase = np.asarray(phase, dtype=float)
    arrays = [np.asarray(values, dtype=float) for values in (h_d, h_c, *spectra)]
    if phase.ndim != 1 or phase.size == 0 or any(values.shape != phase.shape for values in arrays):
        raise ValueError("the phases, the two ISFs and the noise lists must be of one length")
    if not all(np.all(np.isfinite(values)) for values in [phase, *arrays]):
        raise ValueError("an ISF or a noise list holds NaN or infinity")
    if not offset > 0:
        raise ValueError("the offset must be positive")
    return arrays


def white_terms(phase, h_d, h_c, s_dd, s_cc, s_dc, offset=1e6):
    """White (1/f^2) phase noise from the differential and common-mode currents.

    The result of Hajimiri and Lee (see phase_noise_dbc) for two correlated
    inputs, dphi = h_d q_d + h_c q_c:
    L = [avg(h_d^2 S_dd) + avg(h_c^2 S_cc) + 2 avg(h_d h_c Re S_dc)] / (2 (2 pi offset)^2).
    """
    h_d, h_c, s_dd, s_cc, s_dc = _lists(phase, h_d, h_c, (s_dd, s_cc, s_dc), offset)
    if np.any(s_dd < 0) or np.any(s_cc < 0):
        raise ValueError("a noise PSD is negative")
    if np.any(s_dc ** 2 > 1.01 * s_dd * s_cc + 1e-12 * (s_dd + s_cc) ** 2):
        raise ValueError("the cross spectrum exceeds what the two PSDs allow")
    scale = 2 * (TWO_PI * offset) ** 2
    return Terms(cycle_average(phase, h_d ** 2 * s_dd) / scale,
                 cycle_average(phase, h_c ** 2 * s_cc) / scale,
                 2 * cycle_average(phase, h_d * h_c * s_dc) / scale)


def flicker_terms(phase, h_d, h_c, f_pp, f_nn, f_pn, offset=1e6):
    """Flicker phase noise from the side currents' excess PSDs and their cross spectrum.

    The side currents are split into two sources: the whole of side p with
    its coherent part on side n, and the rest of side n. Each source is taken
    as one noise correlated over the cycle, with side amplitudes a_p and a_n
    at every phase, and reaches the phase through D = avg(h_d (a_p - a_n) / 2)
    and C = avg(h_c (a_p + a_n) / 2), so that L = sum (D + C)^2 / (2 (2 pi offset)^2).
    That holds for one device on each side. Where several devices share a
    side the result is an estimate, above the true figure where they take
    turns under an ISF of one sign and below it where their ISF weights cancel.
    """
    h_d, h_c, f_pp, f_nn, f_pn = _lists(phase, h_d, h_c, (f_pp, f_nn, f_pn), offset)
    if np.any(f_pp < 0) or np.any(f_nn < 0):
        raise ValueError("a flicker PSD is negative")
    bound = np.sqrt(f_pp * f_nn)
    f_pn = np.clip(f_pn, -bound, bound)
    side_p = np.sqrt(f_pp)
    coherent = np.divide(f_pn, side_p, out=np.zeros_like(f_pn), where=side_p > 0)
    rest = np.sqrt(np.maximum(f_nn - coherent ** 2, 0.0))
    terms = Terms(0.0, 0.0, 0.0)
    scale = 2 * (TWO_PI * offset) ** 2
    for a_p, a_n in ((side_p, coherent), (np.zeros_like(rest), rest)):
        d = cycle_average(phase, h_d * (a_p - a_n) / 2)
        c = cycle_average(phase, h_c * (a_p + a_n) / 2)
        terms = terms + Terms(d ** 2 / scale, c ** 2 / scale, 2 * d * c / scale)
    return terms


def dbc(value):
    """A phase noise ratio per Hz in dBc/Hz; zero, negative or not finite fails."""
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"the phase noise {value:.3g} per Hz is not positive")
    return float(10 * np.log10(value))


BOLTZMANN = 1.380649e-23


def coil_dbc(resistance, temperature, capacitance, amplitude, offset=1e6, gamma_rms_sq=0.5):
    """L(offset) in dBc/Hz that the coil's own loss gives alone.

    4 k T / R_p into the tank at the temperature in C, weighted by
    Gamma_rms^2 / q_max^2 with q_max = C_dm V (V the differential amplitude).
    """
    values = np.array([resistance, temperature + 273.15, capacitance, amplitude, offset, gamma_rms_sq], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError("the coil resistance, temperature, capacitance, amplitude and offset must be positive")
    psd = 4 * BOLTZMANN * (temperature + 273.15) / resistance
    return dbc(gamma_rms_sq * psd / (capacitance * amplitude) ** 2 / (2 * (TWO_PI * offset) ** 2))


def _times(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of times") from None


def _isf(arguments):
    data = waveforms.read_waveforms(waveforms.run_path(arguments.file))
    signal = waveforms.signal_of(data, arguments.plus, arguments.minus, arguments.signal)
    result = isf_from_injections(data[data.scale], signal, arguments.times, arguments.dq,
                                 arguments.fit, arguments.gap)
    columns = {"index": np.arange(result.h.size), "phase": result.phase, "h": result.h}
    if arguments.out is None:
        waveforms.write_table(sys.stdout, columns)
    else:
        with open(waveforms.run_path(arguments.out), "w") as stream:
            waveforms.write_table(stream, columns)


def _pn(arguments):
    isf = waveforms.read_waveforms(waveforms.run_path(arguments.isf), required=("phase", "h"))
    noise = waveforms.read_waveforms(waveforms.run_path(arguments.noise), required=("psd",))
    if isf[isf.scale].shape != noise[noise.scale].shape or np.any(isf[isf.scale] != noise[noise.scale]):
        raise ValueError("the ISF and noise tables do not list the same phases")
    value = phase_noise_dbc(isf["phase"], isf["h"], noise["psd"], arguments.stationary)
    print(f"pn_1mhz_dbc = {value:.6g}")


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure.phase_noise")
    commands = parser.add_subparsers(dest="command", required=True)

    isf = commands.add_parser("isf", help="ISF table (index phase h) from an injection transient")
    isf.add_argument("file")
    isf.add_argument("--dq", type=float, required=True, help="injected charge in C")
    isf.add_argument("--times", type=_times, required=True, help="injection times in s, comma-separated")
    isf.add_argument("--fit", type=int, default=3, help="crossings in each fit")
    isf.add_argument("--gap", type=int, default=3, help="cycles skipped after an injection")
    isf.add_argument("--plus", default="tank_p")
    isf.add_argument("--minus", default="tank_n")
    isf.add_argument("--signal")
    isf.add_argument("--out", help="table file, else standard output")
    isf.set_defaults(run=_isf)

    pn = commands.add_parser("pn", help="pn_1mhz_dbc from an ISF table and a noise table (index psd)")
    pn.add_argument("isf")
    pn.add_argument("noise")
    pn.add_argument("--stationary", type=float, default=0.0, help="stationary noise PSD in A^2/Hz")
    pn.set_defaults(run=_pn)
    return parser


def main(argv=None):
    return cli.run(_parser(), argv)


if __name__ == "__main__":
    sys.exit(main())
