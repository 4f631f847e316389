"""HINCO's behavioural model: the coils' L_dm against a ledger of large-signal block admittances.

Every block is described by its differential admittance Y = G + j w C at the
fundamental, with the tank's differential voltage a sine of peak amplitude A,
and the pair also by the DC current it draws through the centre tap. Then

    C(code, vtune, A) = C_pair(code, vtune) + C_varactors(vtune) + C_bank(code) + C_buffer + C_kick + C_wiring
                        + C_header
    f = 1 / (2 pi sqrt(L_dm(f) C))
    G_pair(A) + G_rest(code, vtune, A) + G_coil(f) = 0          (energy balance, sets A)
    df/dvdd from the ledgers at vdd - dv and vdd + dv            (pushing, through the centre tap)
    dA/dt = -G(A) A / (2 C),  A at the kick = Q_kick / (2 C)     (wake-up envelope)
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq

TWO_PI = 2 * np.pi


COLUMNS = ("conductance", "capacitance", "current")


class ModelError(ValueError):
    pass


def _axis(values, name, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ModelError(f"the {name} axis needs {least} or more finite values in rising order")
    return values


def _fit(record, shape, where, spline):
    """Check the three columns of a record against its axes and fit each, so that record.at can evaluate them."""
    record._splines = {}
    for name in COLUMNS:
        values = np.asarray(getattr(record, name), dtype=float)
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise ModelError(f"the {name} does not match the {where}")
        setattr(record, name, values)
        record._splines[name] = spline(values)


def _inside(value, axis, name):
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise ModelError(f"{name} {value:.4g} lies outside the characterised {axis[0]:.4g} to {axis[-1]:.4g}")


@dataclass
class Curve:
    """Conductance, capacitance and DC current of a block against the differential peak amplitude."""
    amplitude: np.ndarray
    conductance: np.ndarray
    capacitance: np.ndarray
    current: np.ndarray = None

    def __post_init__(self):
        self.amplitude = _axis(self.amplitude, "amplitude")
        if self.current is None:
            self.current = np.zeros_like(self.amplitude)
        _fit(self, self.amplitude.shape, "amplitude axis", lambda values: CubicSpline(self.amplitude, values))

    def at(self, amplitude):
        _inside(amplitude, self.amplitude, "amplitude")
        return tuple(float(self._splines[name](amplitude)) for name in COLUMNS)


@dataclass
class Surface:
    """Conductance, capacitance and DC current against a bias voltage and the amplitude."""
    bias: np.ndarray
    amplitude: np.ndarray
    conductance: np.ndarray
    capacitance: np.ndarray
    current: np.ndarray = None

    def __post_init__(self):
        self.bias = _axis(self.bias, "bias")
        self.amplitude = _axis(self.amplitude, "amplitude")
        shape = (self.bias.size, self.amplitude.size)
        if self.current is None:
            self.current = np.zeros(shape)
        _fit(self, shape, "bias and amplitude axes",
             lambda values: RectBivariateSpline(self.bias, self.amplitude, values,
                                                kx=min(3, shape[0] - 1), ky=min(3, shape[1] - 1)))

    def at(self, bias, amplitude):
        _inside(bias, self.bias, "bias")
        _inside(amplitude, self.amplitude, "amplitude")
        return tuple(float(self._splines[name](bias, amplitude)[0, 0]) for name in COLUMNS)


@dataclass
class Coil:
    """The coils' differential admittance against frequency: an effective inductance and a conductance."""
    frequency: np.ndarray
    inductance: np.ndarray
    conductance: np.ndarray

    def __post_init__(self):
        self.frequency = _axis(self.frequency, "frequency")
        for name in ("inductance", "conductance"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != self.frequency.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ModelError(f"the coil's {name} must be positive at every frequency")
            setattr(self, name, values)

    def at(self, frequency):
        _inside(frequency, self.frequency, "frequency")
        return (float(np.interp(frequency, self.frequency, self.inductance)),
                float(np.interp(frequency, self.frequency, self.conductance)))


@dataclass
class Kick:
    """Charge the kick pulls from tank_n and the moment of its pulse after the kick pin rises."""
    charge: float
    delay: float


@dataclass
class Pair:
    """The pair at code 4 and tune 0.6 V, and against the code and the tune voltage.

    The pair's charge follows the common-mode swing at twice the frequency,
    which the common-mode capacitance of the bank and the varactors tunes, so
    its admittance moves with the code and the tune voltage although its own
    bias does not. The two moves are taken as adding up.
    """
    base: Curve              # with its DC current
    codes: Surface
    tunes: Surface

    @property
    def amplitude(self):
        return self.base.amplitude

    def at(self, code, vtune, amplitude):
        g_base, c_base, current = self.base.at(amplitude)
        g_code, c_code, _ = self.codes.at(code, amplitude)
        g_tune, c_tune, _ = self.tunes.at(vtune, amplitude)
        return g_code + g_tune - g_base, c_code + c_tune - c_base, current


@dataclass
class Ledger:
    vdd: float
    coil: Coil
    pair: Pair
    varactors: Surface       # against vtune
    bank: Curve              # every unit off
    units: list              # the 1, 2 and 4 cells on, minus off
    fixed: dict = field(default_factory=dict)  # buffer, kick, wiring, header
    centre: np.ndarray = None  # the tank's mean voltage at each of the pair's amplitudes
    kick: Kick = None

    def parts(self, code, vtune, amplitude):
        """Conductance and capacitance of every block at one point, {name: (G, C)}."""
        if code != int(code) or not 0 <= code <= 7:
            raise ModelError(f"code {code} is not a bank code from 0 to 7")
        g_pair, c_pair, _ = self.pair.at(code, vtune, amplitude)
        g_var, c_var, _ = self.varactors.at(vtune, amplitude)
        g_bank, c_bank, _ = self.bank.at(amplitude)
        for bit, unit in enumerate(self.units):
            if (int(code) >> bit) & 1:
                g_unit, c_unit, _ = unit.at(amplitude)
                g_bank, c_bank = g_bank + g_unit, c_bank + c_unit
        found = {"pair": (g_pair, c_pair), "varactors": (g_var, c_var), "bank": (g_bank, c_bank)}
        for name, curve in self.fixed.items():
            found[name] = curve.at(amplitude)[:2]
        return found


@dataclass
class Point:
    frequency: float
    amplitude: float
    centre: float
    current: float
    capacitance: float
    inductance: float
    parts: dict


def resonance(coil, capacitance, guess=5e9):
    """f = 1 / (2 pi sqrt(L_dm(f) C)), by fixed-point steps on the coil's effective inductance."""
    if not capacitance > 0:
        raise ModelError("the tank capacitance must be positive")
    frequency = guess
    for _ in range(50):
        inductance, _ = coil.at(frequency)
        updated = 1 / (TWO_PI * np.sqrt(inductance * capacitance))
        if abs(updated - frequency) < 1e-3:
            return updated
        frequency = updated
    raise ModelError("the resonance did not converge")


def operating_point(ledger, code, vtune):
    """Frequency and amplitude of the settled oscillation at one code and tune voltage."""
    low, high = ledger.pair.amplitude[0], ledger.pair.amplitude[-1]
    frequency = 5e9
    for _ in range(50):
        def balance(amplitude):
            return sum(g for g, _ in ledger.parts(code, vtune, amplitude).values()) + ledger.coil.at(frequency)[1]

        if balance(low) >= 0:
            raise ModelError(f"no oscillation at code {code}, tune {vtune:g} V: the pair does not overcome the loss")
        if balance(high) <= 0:
            raise ModelError(f"code {code}, tune {vtune:g} V settles above the characterised {high:.3g} V")
        amplitude = brentq(balance, low, high, xtol=1e-6)
        parts = ledger.parts(code, vtune, amplitude)
        capacitance = sum(c for _, c in parts.values())
        updated = resonance(ledger.coil, capacitance, frequency)
        if abs(updated - frequency) < 1e3:
            current = ledger.pair.at(code, vtune, amplitude)[2]
            centre = float(np.interp(amplitude, ledger.pair.amplitude, ledger.centre)) if ledger.centre is not None else float("nan")
            return Point(updated, amplitude, centre, current, capacitance, ledger.coil.at(updated)[0], parts)
        frequency = updated
    raise ModelError(f"the operating point at code {code}, tune {vtune:g} V did not converge")


def pushing(below, above, code=4, vtune=0.6):
    """df / dvdd in Hz per volt, from the ledgers of two supplies."""
    return ((operating_point(above, code, vtune).frequency - operating_point(below, code, vtune).frequency)
            / (above.vdd - below.vdd))


def growth_rate(ledger, code, vtune, amplitude, frequency):
    """sigma = -G / (2 C) of the envelope at one amplitude, in 1/s."""
    parts = ledger.parts(code, vtune, amplitude)
    conductance = sum(g for g, _ in parts.values()) + ledger.coil.at(frequency)[1]
    return -conductance / (2 * sum(c for _, c in parts.values()))


def envelope(ledger, code, vtune, stop, steps=2000):
    """Times and differential amplitude from the kick's seed to the settled amplitude.

    The centre tap is taken as settled at the kick, which lands after the
    header has lifted it, and below the smallest characterised amplitude the
    growth rate is that amplitude's.
    """
    if ledger.kick is None:
        raise ModelError("the ledger holds no kick")
    point = operating_point(ledger, code, vtune)
    seed = ledger.kick.charge / (2 * point.capacitance)
    low = ledger.pair.amplitude[0]
    if not seed < point.amplitude:
        raise ModelError("the kick seeds more than the settled amplitude")
    times = np.linspace(ledger.kick.delay, stop, steps)
    amplitude = np.empty(steps)
    amplitude[0] = seed
    step = times[1] - times[0]
    for k in range(1, steps):
        level = min(max(amplitude[k - 1], low), point.amplitude)
        rate = growth_rate(ledger, code, vtune, level, point.frequency)
        # growth in the logarithm, so small amplitudes take exact exponential steps
        amplitude[k] = min(amplitude[k - 1] * np.exp(rate * step), point.amplitude)
    return times, amplitude, point


def wake_time(ledger, code, vtune, fraction=0.9, stop=60e-9):
    """Time from release to the fraction of the settled amplitude, on the envelope."""
    times, amplitude, point = envelope(ledger, code, vtune, stop)
    reached = np.nonzero(amplitude >= fraction * point.amplitude * (1 - 1e-9))[0]
    if reached.size == 0:
        raise ModelError(f"the envelope does not reach {fraction:.0%} of the settled amplitude in {stop * 1e9:g} ns")
    first = reached[0]
    if first == 0:
        return float(times[0])
    level = fraction * point.amplitude
    return float(np.interp(np.log(level), np.log(amplitude[first - 1:first + 1]), times[first - 1:first + 1]))
