import numpy as np
import pytest

from measure import phase_noise, waveforms

BOLTZMANN = 1.380649e-23
KELVIN = 300.0
F0 = 5e9
OMEGA = 2 * np.pi * F0
RESISTANCE = 830.0
CAPACITANCE = 12 / (OMEGA * RESISTANCE)
AMPLITUDE = 2.0
DQ = 3e-15
PHASES = 2 * np.pi * (np.arange(16) + 0.5) / 16


def grid(stop, step=1e-12, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def leeson_dbc(offset=1e6):
    """Tank noise only, F = 1: L = (2 k T / P) (f0 / (2 Q df))^2."""
    power = AMPLITUDE ** 2 / (2 * RESISTANCE)
    q = OMEGA * RESISTANCE * CAPACITANCE
    return 10 * np.log10(2 * BOLTZMANN * KELVIN / power * (F0 / (2 * q * offset)) ** 2)


def jumping_sine(steps, every=8, first=5):
    """sin(w t + phi) whose phase jumps by steps[k] at phase PHASES[k] of cycle first + k * every."""
    cycles = first + every * len(steps) + every
    time = grid(cycles / F0)
    moments = (first + every * np.arange(len(steps)) + PHASES[:len(steps)] / (2 * np.pi)) / F0
    offsets = np.concatenate([[0.0], np.cumsum(steps)])
    # each moment sits at its phase on the waveform before the jump
    moments = moments - offsets[:-1] / OMEGA
    phase = offsets[np.searchsorted(moments, time, side="right")]
    return time, np.sin(OMEGA * time + phase), moments


def injected_lc(count=16, every=8, first=5):
    """Lossless LC with charge DQ put on its capacitor at PHASES, solved exactly."""
    cycles = first + every * count + every
    time = grid(cycles / F0)
    rising = 1.5 * np.pi
    moments = (first + every * np.arange(count) + (PHASES[:count] + rising) / (2 * np.pi)) / F0
    signal = np.empty_like(time)
    amplitude, theta = AMPLITUDE, 0.0
    expected = []
    edges = np.concatenate([[0.0], moments, [np.inf]])
    for k in range(count + 1):
        part = (time >= edges[k]) & (time < edges[k + 1])
        signal[part] = amplitude * np.cos(OMEGA * time[part] + theta)
        if k == count:
            break
        argument = OMEGA * moments[k] + theta
        expected.append((np.mod(argument - rising, 2 * np.pi), np.cos(argument - rising) / (CAPACITANCE * amplitude)))
        x = amplitude * np.cos(argument) + DQ / CAPACITANCE
        y = amplitude * np.sin(argument)
        amplitude, theta = np.hypot(x, y), np.arctan2(y, x) - OMEGA * moments[k]
    return time, signal, moments, np.array(expected)


# ISF

def test_known_phase_steps():
    steps = 1e-2 * np.cos(PHASES) + 2e-3
    time, signal, moments = jumping_sine(steps)
    result = phase_noise.isf_from_injections(time, signal, moments, DQ)
    assert np.allclose(result.phase, PHASES, atol=1e-4)
    assert np.allclose(result.dphi, steps, rtol=0, atol=1e-5)
    assert np.allclose(result.h, steps / DQ, rtol=0, atol=1e-3 * np.max(np.abs(steps)) / DQ)
    assert np.allclose(result.period, 1 / F0, rtol=1e-6)


def test_swapped_steps_flip_the_sign():
    steps = 1e-2 * np.cos(PHASES) + 2e-3
    forward = phase_noise.isf_from_injections(*jumping_sine(steps), DQ)
    time, signal, moments = jumping_sine(-steps)
    backward = phase_noise.isf_from_injections(time, signal, moments, DQ)
    assert np.allclose(backward.h, -forward.h, rtol=0, atol=1e-3 * np.max(np.abs(forward.h)))
    assert forward.h[0] > 0 > backward.h[0]


def test_charge_sign():
    steps = np.full(4, 1e-3)
    time, signal, moments = jumping_sine(steps)
    assert np.all(phase_noise.isf_from_injections(time, signal, moments, -DQ).h < 0)


def test_lc_isf_is_cosine_over_qmax():
    time, signal, moments, expected = injected_lc()
    result = phase_noise.isf_from_injections(time, signal, moments, DQ)
    assert np.allclose(result.phase, expected[:, 0], atol=1e-3)
    scale = 1 / (CAPACITANCE * AMPLITUDE)
    assert np.allclose(result.h, expected[:, 1], rtol=0, atol=1e-2 * scale)
    assert result.h[0] > 0.9 * scale


def test_crossing_inside_a_pulse_is_not_fitted():
    # the phase ramps across an 8 ps pulse centred 1 ps after a rising crossing, so that crossing moves
    width, step = 8e-12, 1e-2
    time = grid(20 / F0, step=0.2e-12)
    moment = 6 / F0 + 1e-12
    ramp = np.clip((time - moment + width / 2) / width, 0, 1)
    signal = np.sin(OMEGA * time + step * ramp)
    pulsed = phase_noise.isf_from_injections(time, signal, [moment], DQ, width=width)
    assert pulsed.dphi[0] == pytest.approx(step, abs=2e-5)
    assert pulsed.phase[0] == pytest.approx(OMEGA * 1e-12, abs=1e-3)
    assert abs(phase_noise.isf_from_injections(time, signal, [moment], DQ).dphi[0] - step) > 1e-3
    with pytest.raises(ValueError):
        phase_noise.isf_from_injections(time, signal, [moment], DQ, width=-1e-12)


@pytest.mark.parametrize("case", ["early", "late", "crowded", "unsorted", "no_charge"])
def test_bad_injections_fail(case):
    time, signal, moments = jumping_sine(np.full(6, 1e-3))
    dq = DQ
    if case == "early":
        moments = np.concatenate([[1.5 / F0], moments])
    elif case == "late":
        moments = np.concatenate([moments, [time[-1] - 2 / F0]])
    elif case == "crowded":
        moments = np.sort(np.concatenate([moments, [moments[2] + 3 / F0]]))
    elif case == "unsorted":
        moments = moments[::-1]
    elif case == "no_charge":
        dq = 0.0
    with pytest.raises(ValueError):
        phase_noise.isf_from_injections(time, signal, moments, dq)


# cycle average

def test_cycle_average():
    values = 1 + np.sin(PHASES) ** 2
    assert phase_noise.cycle_average(PHASES, values) == pytest.approx(np.mean(values))
    order = np.random.default_rng(4).permutation(16)
    assert phase_noise.cycle_average(PHASES[order], values[order]) == pytest.approx(np.mean(values))
    assert phase_noise.cycle_average([1.0], [3.0]) == pytest.approx(3.0)


def test_cycle_average_of_uneven_phases():
    phase = np.array([0.0, 0.2, 0.4, 0.5, 0.9, 1.2, np.pi, 4.5, 5.0])
    triangle = np.abs(phase - np.pi)
    assert phase_noise.cycle_average(phase, triangle) == pytest.approx(np.pi / 2)
    assert np.mean(triangle) != pytest.approx(np.pi / 2, rel=0.05)


# phase noise

def test_leeson_for_an_ideal_lc():
    h = np.cos(PHASES) / (CAPACITANCE * AMPLITUDE)
    assert np.sqrt(np.mean((h * CAPACITANCE * AMPLITUDE) ** 2)) == pytest.approx(1 / np.sqrt(2))
    tank_noise = 4 * BOLTZMANN * KELVIN / RESISTANCE
    value = phase_noise.phase_noise_dbc(PHASES, h, np.zeros(16), tank_noise)
    assert value == pytest.approx(leeson_dbc(), abs=0.5)
    assert phase_noise.phase_noise_dbc(PHASES, h, np.full(16, tank_noise)) == pytest.approx(value)


def test_leeson_from_measured_isf():
    time, signal, moments, _ = injected_lc()
    result = phase_noise.isf_from_injections(time, signal, moments, DQ)
    tank_noise = 4 * BOLTZMANN * KELVIN / RESISTANCE
    value = phase_noise.phase_noise_dbc(result.phase, result.h, np.zeros(16), tank_noise)
    assert value == pytest.approx(leeson_dbc(), abs=0.5)


def test_offset_slope():
    h = np.cos(PHASES) / (CAPACITANCE * AMPLITUDE)
    at_1 = phase_noise.phase_noise_dbc(PHASES, h, np.full(16, 1e-22))
    at_10 = phase_noise.phase_noise_dbc(PHASES, h, np.full(16, 1e-22), offset=10e6)
    assert at_10 - at_1 == pytest.approx(-20, abs=1e-9)


def test_noise_is_weighted_where_it_falls():
    h = np.cos(PHASES) / (CAPACITANCE * AMPLITUDE)
    at_crossing = np.where(np.abs(PHASES - PHASES[0]) < 1e-9, 1e-21, 0.0)
    at_peak = np.where(np.abs(PHASES - PHASES[4]) < 1e-9, 1e-21, 0.0)
    loud = phase_noise.phase_noise_dbc(PHASES, h, at_crossing)
    quiet = phase_noise.phase_noise_dbc(PHASES, h, at_peak)
    expected = 10 * np.log10(np.cos(PHASES[0]) ** 2 / np.cos(PHASES[4]) ** 2)
    assert loud - quiet == pytest.approx(expected, abs=1e-6)
    order = np.arange(16)[::-1]
    assert phase_noise.phase_noise_dbc(PHASES[order], h[order], at_crossing[order]) == pytest.approx(loud)


@pytest.mark.parametrize("case", ["length", "negative", "nan", "zero", "offset"])
def test_bad_noise_fails(case):
    h, psd, offset = np.cos(PHASES) * 1e15, np.full(16, 1e-22), 1e6
    if case == "length":
        psd = psd[:-1]
    elif case == "negative":
        psd[3] = -1e-22
    elif case == "nan":
        h[2] = np.nan
    elif case == "zero":
        psd[:] = 0
    elif case == "offset":
        offset = 0.0
    with pytest.raises(ValueError):
        phase_noise.phase_noise_dbc(PHASES, h, psd, offset=offset)


# flicker term

def differential_flicker(phase, h, psd, offset=1e6):
    """A source on both sides in antiphase, i_p = -i_n, so S_dd is its own PSD and S_cc is 0."""
    psd = np.asarray(psd, dtype=float)
    return phase_noise.flicker_terms(phase, h, np.zeros_like(np.asarray(h, dtype=float)), psd, psd, -psd,
                                     offset).total


def test_flicker_of_a_constant_isf():
    h, psd = np.full(16, 2e12), np.full(16, 1e-22)
    value = differential_flicker(PHASES, h, psd)
    assert value == pytest.approx(20.0 ** 2 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)
    assert 10 * np.log10(value) == pytest.approx(phase_noise.phase_noise_dbc(PHASES, h, psd), abs=1e-9)
    at_10 = differential_flicker(PHASES, h, psd, offset=10e6)
    assert 10 * np.log10(at_10 / value) == pytest.approx(-20, abs=1e-9)


def test_flicker_follows_the_isf_mean():
    psd = 1e-22 * (1 + np.sin(PHASES) ** 2)
    scale = 1 / (CAPACITANCE * AMPLITUDE)
    assert differential_flicker(PHASES, scale * np.cos(PHASES), psd) < 1e-12 * differential_flicker(
        PHASES, np.full(16, scale), psd)
    shifted = differential_flicker(PHASES, scale * (np.cos(PHASES) + 0.1), psd)
    expected = (0.1 * scale * np.mean(np.sqrt(psd))) ** 2 / (2 * (2 * np.pi * 1e6) ** 2)
    assert shifted == pytest.approx(expected, rel=1e-9)
    assert differential_flicker(PHASES, -scale * (np.cos(PHASES) + 0.1), psd) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("case", ["length", "negative", "nan", "offset", "phases"])
def test_bad_flicker_fails(case):
    phase, h, psd, offset = PHASES, np.full(16, 1e12), np.full(16, 1e-22), 1e6
    if case == "length":
        psd = psd[:-1]
    elif case == "negative":
        psd[5] = -1e-23
    elif case == "nan":
        psd[0] = np.nan
    elif case == "offset":
        offset = -1e6
    elif case == "phases":
        phase = PHASES[:8]
    with pytest.raises(ValueError):
        differential_flicker(phase, h, psd, offset)


# command line

def test_commands(tmp_path, monkeypatch, capsys):
    time, signal, moments, _ = injected_lc()
    with open(tmp_path / "isf_run.txt", "w") as stream:
        waveforms.write_table(stream, {"time": time, "v(tank_p)": 1.2 + signal / 2, "v(tank_n)": 1.2 - signal / 2})
    tank_noise = 4 * BOLTZMANN * KELVIN / RESISTANCE
    with open(tmp_path / "noise.txt", "w") as stream:
        waveforms.write_table(stream, {"index": np.arange(16), "psd": np.zeros(16)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times = ",".join(f"{moment:.12e}" for moment in moments)
    assert phase_noise.main(["isf", "isf_run.txt", "--dq", str(DQ), "--times", times, "--out", "isf.txt"]) == 0
    assert capsys.readouterr().out == ""
    assert phase_noise.main(["pn", "isf.txt", "noise.txt", "--stationary", str(tank_noise)]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "pn_1mhz_dbc"
    assert float(value) == pytest.approx(leeson_dbc(), abs=0.5)

    with open(tmp_path / "noise.txt", "w") as stream:
        waveforms.write_table(stream, {"index": np.arange(15), "psd": np.zeros(15)})
    assert phase_noise.main(["pn", "isf.txt", "noise.txt", "--stationary", str(tank_noise)]) != 0
    assert phase_noise.main(["isf", "isf_run.txt", "--dq", str(DQ), "--times", "1e-10," + times]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("measure.phase_noise") == 2


# differential and common-mode terms

SCALE = 2 * (2 * np.pi * 1e6) ** 2


def test_cross_spectra_of_a_side_source_and_a_common_source():
    side, common = 3e-22 * (1 + 0.5 * np.sin(PHASES)), 1e-22 * (2 + np.cos(PHASES))
    s_dc, s_pn = phase_noise.cross_spectra(side + common, common, side / 4, side / 4 + common)
    assert np.allclose(s_dc, side / 4, rtol=1e-12)
    assert np.allclose(s_pn, common, rtol=1e-12)
    s_dc, s_pn = phase_noise.cross_spectra(common, side + common, side / 4, side / 4 + common)
    assert np.allclose(s_dc, -side / 4, rtol=1e-12)


@pytest.mark.parametrize("case", ["length", "sum", "negative", "nan", "shape"])
def test_garbled_side_noise_fails(case):
    s_pp, s_nn, s_dd, s_cc = (np.full(16, value) for value in (4e-22, 2e-22, 1e-22, 2e-22))
    phase_noise.cross_spectra(s_pp, s_nn, s_dd, s_cc)
    if case == "length":
        s_cc = s_cc[:-1]
    elif case == "sum":
        s_dd = s_dd.copy()
        s_dd[7] *= 1.01
    elif case == "negative":
        s_pp, s_nn = s_pp.copy(), s_nn.copy()
        s_pp[2], s_nn[2] = -1e-24, 6e-22 + 1e-24
    elif case == "nan":
        s_nn = s_nn.copy()
        s_nn[0] = np.nan
    elif case == "shape":
        s_pp, s_nn, s_dd, s_cc = (values.reshape(4, 4) for values in (s_pp, s_nn, s_dd, s_cc))
    with pytest.raises(ValueError):
        phase_noise.cross_spectra(s_pp, s_nn, s_dd, s_cc)


def test_white_terms_by_hand():
    h_d, h_c = 2e12 * np.cos(PHASES), np.full(16, 1e12)
    s_dd, s_cc, s_dc = np.full(16, 1e-22), 4e-23 * (1.5 + np.cos(PHASES)), 1e-23 * np.cos(PHASES)
    # avg(h_d^2 S_dd) = 4e24 1e-22 / 2, avg(h_c^2 S_cc) = 1e24 4e-23 1.5, 2 avg(h_d h_c S_dc) = 2 2e12 1e12 1e-23 / 2
    terms = phase_noise.white_terms(PHASES, h_d, h_c, s_dd, s_cc, s_dc)
    assert terms.dm == pytest.approx(200 / SCALE, rel=1e-12)
    assert terms.cm == pytest.approx(60 / SCALE, rel=1e-12)
    assert terms.cross == pytest.approx(20 / SCALE, rel=1e-12)
    assert terms.total == pytest.approx(280 / SCALE, rel=1e-12)
    flipped = phase_noise.white_terms(PHASES, h_d, -h_c, s_dd, s_cc, s_dc)
    assert flipped.cross == pytest.approx(-20 / SCALE, rel=1e-12)
    assert flipped.dm == pytest.approx(terms.dm) and flipped.cm == pytest.approx(terms.cm)
    alone = phase_noise.white_terms(PHASES, h_d, np.zeros(16), s_dd, s_cc, s_dc)
    assert 10 * np.log10(alone.total) == pytest.approx(phase_noise.phase_noise_dbc(PHASES, h_d, s_dd), abs=1e-9)


@pytest.mark.parametrize("case", ["length", "nan", "negative", "coherence"])
def test_bad_white_terms_fail(case):
    h_d, h_c = 2e12 * np.cos(PHASES), np.full(16, 1e12)
    s_dd, s_cc, s_dc = np.full(16, 1e-22), np.full(16, 4e-23), np.full(16, 1e-23)
    if case == "length":
        s_dc = s_dc[:-1]
    elif case == "nan":
        h_c[3] = np.nan
    elif case == "negative":
        s_cc[4] = -1e-23
    elif case == "coherence":
        s_dc[5] = 1e-22
    with pytest.raises(ValueError):
        phase_noise.white_terms(PHASES, h_d, h_c, s_dd, s_cc, s_dc)


FLICKER_H_D = 2e12 * (0.5 + np.cos(PHASES))
FLICKER_H_C = 1e12 * (0.3 + np.cos(PHASES))


def flicker(f_pp, f_nn, f_pn):
    terms = phase_noise.flicker_terms(PHASES, FLICKER_H_D, FLICKER_H_C, f_pp, f_nn, f_pn)
    return np.array([terms.dm, terms.cm, terms.cross]) * SCALE


def test_flicker_of_a_common_source():
    s = np.full(16, 1e-22)
    # C = avg(h_c) sqrt(s) = 0.3e12 1e-11 = 3, and no differential part
    assert np.allclose(flicker(s, s, s), [0, 9, 0], rtol=0, atol=1e-9)
    assert np.allclose(flicker(s, s, 1.5 * s), [0, 9, 0], rtol=0, atol=1e-9)


def test_flicker_of_one_side():
    s, zero = np.full(16, 1e-22), np.zeros(16)
    # a_d = a_c = sqrt(s) / 2 on side p, so D = 1e12 1e-11 / 2 = 5 and C = 0.3e12 1e-11 / 2 = 1.5
    assert np.allclose(flicker(s, zero, zero), [25, 2.25, 15], rtol=1e-9)
    # on side n a_d changes sign, and so does the cross term
    assert np.allclose(flicker(zero, s, zero), [25, 2.25, -15], rtol=1e-9)
    # both sides, uncorrelated, add in power
    assert np.allclose(flicker(s, s, zero), [50, 4.5, 0], rtol=1e-9, atol=1e-9)


def test_flicker_of_a_differential_source():
    s = np.full(16, 1e-22)
    assert np.allclose(flicker(s, s, -s), [100, 0, 0], rtol=1e-9, atol=1e-9)


def test_flicker_follows_the_phase_of_the_noise():
    s = 1e-22 * (1 + np.cos(PHASES)) ** 2
    zero = np.zeros(16)
    # sqrt(s) = 1e-11 (1 + cos), avg(h_d sqrt(s)) = 2e12 1e-11 (0.5 + 0.5) / 2 on side p
    dm, cm, cross = flicker(s, zero, zero)
    assert dm == pytest.approx(10.0 ** 2, rel=1e-9)
    assert cm == pytest.approx((1e12 * 1e-11 * (0.3 + 0.5) / 2) ** 2, rel=1e-9)
    assert cross == pytest.approx(2 * 10.0 * 4.0, rel=1e-9)


@pytest.mark.parametrize("case", ["length", "nan", "negative", "offset"])
def test_bad_flicker_terms_fail(case):
    f_pp, f_nn, f_pn, offset = np.full(16, 1e-22), np.full(16, 1e-22), np.zeros(16), 1e6
    if case == "length":
        f_nn = f_nn[:8]
    elif case == "nan":
        f_pn[1] = np.nan
    elif case == "negative":
        f_pp[9] = -1e-22
    elif case == "offset":
        offset = 0.0
    with pytest.raises(ValueError):
        phase_noise.flicker_terms(PHASES, FLICKER_H_D, FLICKER_H_C, f_pp, f_nn, f_pn, offset)


def test_dbc_of_nothing_fails():
    assert phase_noise.dbc(1e-12) == pytest.approx(-120.0)
    for value in (0.0, -1e-12, np.nan):
        with pytest.raises(ValueError):
            phase_noise.dbc(value)


# coil alone

def test_coil_alone():
    assert 4 * phase_noise.BOLTZMANN * 300.15 / 1726 == pytest.approx(9.6e-24, rel=2e-3)
    capacitance = 1 / ((2 * np.pi * 4.934e9) ** 2 * 4.7e-9)
    assert capacitance == pytest.approx(221e-15, rel=2e-3)
    value = phase_noise.coil_dbc(1726, 27, 221e-15, 1.97)
    assert value == pytest.approx(-125.0, abs=0.3)
    assert phase_noise.coil_dbc(1726, 27, 221e-15, 2 * 1.97) - value == pytest.approx(-20 * np.log10(2), abs=1e-9)
    assert phase_noise.coil_dbc(863, 27, 221e-15, 1.97) - value == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert phase_noise.coil_dbc(1726, 85, 221e-15, 1.97) > value


@pytest.mark.parametrize("arguments", [(0, 27, 221e-15, 1.97), (1726, -300, 221e-15, 1.97),
                                       (1726, 27, np.nan, 1.97), (1726, 27, 221e-15, -1.0)])
def test_bad_coil_fails(arguments):
    with pytest.raises(ValueError):
        phase_noise.coil_dbc(*arguments)
