import numpy as np
import pytest

from model import hinco

AMPLITUDES = np.array([0.1, 0.5, 1.0, 1.5, 2.0, 2.5])
FLAT = np.ones_like(AMPLITUDES)


def coil(inductance=4e-9, conductance=0.5e-3):
    frequency = np.linspace(3e9, 7e9, 41)
    return hinco.Coil(frequency, inductance * np.ones_like(frequency), conductance * np.ones_like(frequency))


def pair(conductance, tunes, code_step=0.0, tune_step=0.0):
    """The pair at code 4, tune 0.6 V, with its capacitance moving by code_step a code and tune_step a volt."""
    codes = np.array([0.0, 4.0, 7.0])
    base = hinco.Curve(AMPLITUDES, conductance, 50e-15 * FLAT, 3e-3 * FLAT)
    by_code = hinco.Surface(codes, AMPLITUDES, np.tile(conductance, (codes.size, 1)),
                            50e-15 + code_step * (codes[:, None] - 4) + 0 * AMPLITUDES)
    by_tune = hinco.Surface(tunes, AMPLITUDES, np.tile(conductance, (tunes.size, 1)),
                            50e-15 + tune_step * (tunes[:, None] - 0.6) + 0 * AMPLITUDES)
    return hinco.Pair(base, by_code, by_tune)


def ledger(pair_conductance=None, capacitance=200e-15, unit=10e-15, varactor_slope=-20e-15, kick=None, vdd=1.2):
    """A tank whose pair limits linearly: G_pair = -2 mS (1 - A / 2.5), every other block a plain capacitor."""
    if pair_conductance is None:
        pair_conductance = -2e-3 * (1 - AMPLITUDES / 2.5)
    tunes = np.array([0.2, 0.6, 1.0])
    zero = np.zeros((tunes.size, AMPLITUDES.size))
    var_capacitance = 30e-15 + varactor_slope * (tunes[:, None] - 0.6) + zero
    units = [hinco.Curve(AMPLITUDES, 0 * FLAT, unit * 2 ** bit * FLAT) for bit in range(3)]
    return hinco.Ledger(vdd=vdd, coil=coil(), pair=pair(pair_conductance, tunes),
                        varactors=hinco.Surface(tunes, AMPLITUDES, zero, var_capacitance),
                        bank=hinco.Curve(AMPLITUDES, 0 * FLAT, (capacitance - 80e-15) * FLAT), units=units,
                        fixed={"buffer": hinco.Curve(AMPLITUDES, 0 * FLAT, 0 * FLAT)},
                        centre=1.1 * FLAT, kick=kick)


def test_resonance_is_one_over_two_pi_root_lc():
    assert hinco.resonance(coil(4e-9), 250e-15) == pytest.approx(1 / (2 * np.pi * np.sqrt(4e-9 * 250e-15)), rel=1e-9)


def test_resonance_follows_the_inductance_at_the_frequency_found():
    frequency = np.linspace(3e9, 7e9, 41)
    varying = hinco.Coil(frequency, 4e-9 * (1 + 0.1 * (frequency - 5e9) / 1e9), 1e-3 * np.ones_like(frequency))
    found = hinco.resonance(varying, 250e-15)
    inductance = 4e-9 * (1 + 0.1 * (found - 5e9) / 1e9)
    assert found == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * 250e-15)), rel=1e-6)


def test_operating_point_balances_the_pair_against_the_loss():
    point = hinco.operating_point(ledger(), 0, 0.6)

    # -2 mS (1 - A / 2.5) + 0.5 mS = 0 at A = 1.875 V
    assert point.amplitude == pytest.approx(1.875, rel=1e-4)
    assert point.capacitance == pytest.approx(200e-15, rel=1e-9)
    assert point.frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(4e-9 * 200e-15)), rel=1e-6)
    assert point.current == pytest.approx(3e-3)


def test_codes_add_their_units_and_lower_the_frequency():
    frequencies = [hinco.operating_point(ledger(), code, 0.6).frequency for code in range(8)]
    assert all(np.diff(frequencies) < 0)
    point = hinco.operating_point(ledger(), 5, 0.6)
    assert point.capacitance == pytest.approx(200e-15 + 50e-15, rel=1e-9)


def test_tune_raises_the_frequency_when_the_varactors_fall():
    low = hinco.operating_point(ledger(), 4, 0.2)
    high = hinco.operating_point(ledger(), 4, 1.0)
    assert high.frequency > low.frequency
    assert low.capacitance - high.capacitance == pytest.approx(16e-15, rel=1e-6)


def test_no_oscillation_raises():
    weak = -0.4e-3 * (1 - AMPLITUDES / 2.5)
    with pytest.raises(hinco.ModelError, match="no oscillation"):
        hinco.operating_point(ledger(pair_conductance=weak), 0, 0.6)


def test_an_amplitude_above_the_grid_raises():
    strong = -2e-3 * np.ones_like(AMPLITUDES)
    with pytest.raises(hinco.ModelError, match="above"):
        hinco.operating_point(ledger(pair_conductance=strong), 0, 0.6)


def test_a_code_outside_the_bank_raises():
    with pytest.raises(hinco.ModelError):
        hinco.operating_point(ledger(), 8, 0.6)


def test_pushing_has_the_sign_and_size_of_the_capacitance_change():
    below = ledger(capacitance=201e-15, vdd=1.15)
    above = ledger(capacitance=199e-15, vdd=1.25)
    push = hinco.pushing(below, above)
    expected = (hinco.operating_point(above, 4, 0.6).frequency - hinco.operating_point(below, 4, 0.6).frequency) / 0.1
    assert push == pytest.approx(expected, rel=1e-9)
    assert push > 0
    assert hinco.pushing(above, below) == pytest.approx(push, rel=1e-9)


def test_envelope_grows_exponentially_at_small_amplitude():
    # a constant negative conductance at small amplitude gives A = seed exp(sigma t)
    charge = 2e-15
    model = ledger(kick=hinco.Kick(charge, 1e-9))
    point = hinco.operating_point(model, 0, 0.6)
    times, amplitude, _ = hinco.envelope(model, 0, 0.6, 10e-9, steps=4001)
    seed = charge / (2 * point.capacitance)
    sigma = hinco.growth_rate(model, 0, 0.6, AMPLITUDES[0], point.frequency)
    assert amplitude[0] == pytest.approx(seed)
    early = times < times[0] + 0.2e-9
    assert np.allclose(amplitude[early], seed * np.exp(sigma * (times[early] - times[0])), rtol=1e-3)
    assert amplitude[-1] == pytest.approx(point.amplitude, rel=1e-3)


def test_wake_time_is_later_for_a_smaller_seed_and_a_later_kick():
    strong = hinco.wake_time(ledger(kick=hinco.Kick(5e-15, 1e-9)), 0, 0.6)
    weak = hinco.wake_time(ledger(kick=hinco.Kick(0.5e-15, 1e-9)), 0, 0.6)
    late = hinco.wake_time(ledger(kick=hinco.Kick(5e-15, 2e-9)), 0, 0.6)
    assert weak > strong
    assert late == pytest.approx(strong + 1e-9, rel=1e-3)


def test_wake_time_without_a_kick_raises():
    with pytest.raises(hinco.ModelError, match="kick"):
        hinco.wake_time(ledger(), 0, 0.6)


def test_curves_refuse_a_garbled_grid():
    with pytest.raises(hinco.ModelError):
        hinco.Curve(AMPLITUDES[::-1], FLAT, FLAT)
    with pytest.raises(hinco.ModelError):
        hinco.Curve(AMPLITUDES, FLAT[:-1], FLAT)
    with pytest.raises(hinco.ModelError):
        hinco.Curve(AMPLITUDES, FLAT * np.nan, FLAT)
    with pytest.raises(hinco.ModelError):
        hinco.Coil(np.array([4e9, 5e9]), np.array([4e-9, -4e-9]), np.array([1e-3, 1e-3]))


def test_the_pair_moves_with_the_code_and_the_tune_and_the_moves_add_up():
    model = ledger()
    model.pair = pair(-2e-3 * (1 - AMPLITUDES / 2.5), np.array([0.2, 0.6, 1.0]), code_step=1e-15, tune_step=-5e-15)
    base = hinco.operating_point(model, 4, 0.6)
    moved = hinco.operating_point(model, 7, 0.2)
    plain = hinco.operating_point(ledger(), 7, 0.2)
    assert base.parts["pair"][1] == pytest.approx(50e-15, rel=1e-9)
    assert moved.parts["pair"][1] == pytest.approx(50e-15 + 3e-15 + 2e-15, rel=1e-6)
    assert moved.capacitance - plain.capacitance == pytest.approx(5e-15, rel=1e-6)
