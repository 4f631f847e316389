import subprocess
import sys

import numpy as np
import pytest

from measure import oscillation, waveforms

F0 = 5e9
RELEASE = 30e-9
END = 130e-9


def grid(stop, step=1e-12, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def wake_signal(envelope, frequency=lambda t: np.full_like(t, F0), release=RELEASE):
    """Differential voltage that is zero until release, with the envelope in Vpk."""
    time = grid(END)
    after = np.clip(time - release, 0, None)
    rate = frequency(after)
    theta = np.concatenate([[0.0], np.cumsum(np.pi * (rate[1:] + rate[:-1]) * np.diff(after))])
    return time, np.where(time > release, envelope(after) * np.sin(theta), 0.0)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def save(path, columns):
    with open(path, "w") as stream:
        waveforms.write_table(stream, columns)


# crossings, frequency and swing

def test_rising_crossings_on_uneven_steps():
    time = grid(10e-9)
    crossings = oscillation.rising_crossings(time, np.sin(2 * np.pi * F0 * time + 0.3))
    expected = (np.arange(1, 51) - 0.3 / (2 * np.pi)) / F0
    expected = expected[expected < time[-1]]
    assert crossings.size == expected.size
    assert np.max(np.abs(crossings - expected)) < 1e-15


def test_rising_not_falling():
    time = grid(2e-9)
    crossings = oscillation.rising_crossings(time, -np.sin(2 * np.pi * F0 * time))
    assert crossings[0] == pytest.approx(0.5 / F0, abs=1e-15)


def test_hysteresis_rejects_ripple():
    time = grid(4e-9)
    ripple = 0.05 * np.sin(2 * np.pi * 40 * F0 * time)
    signal = np.sin(2 * np.pi * F0 * time) + ripple
    assert oscillation.rising_crossings(time, signal).size > 19
    assert oscillation.rising_crossings(time, signal, hysteresis=0.1).size == 19


def test_mean_and_cycle_frequency():
    time = grid(20e-9)
    rate = F0 * (1 + 0.01 * (time > 10e-9))
    theta = np.concatenate([[0.0], np.cumsum(np.pi * (rate[1:] + rate[:-1]) * np.diff(time))])
    signal = np.sin(theta)
    assert oscillation.mean_frequency(time, signal, 0, 9e-9) == pytest.approx(F0, rel=1e-6)
    assert oscillation.mean_frequency(time, signal, 11e-9, None) == pytest.approx(1.01 * F0, rel=1e-6)
    crossings = oscillation.rising_crossings(time, signal)
    assert np.allclose(1 / oscillation.periods(crossings[:10]), F0, rtol=1e-6)
    ends, frequencies = oscillation.cycle_frequency(crossings, cycles=2)
    assert np.allclose(frequencies[ends < 10e-9], F0, rtol=1e-6)
    assert np.allclose(frequencies[ends > 10.5e-9], 1.01 * F0, rtol=1e-6)
    with pytest.raises(ValueError):
        oscillation.mean_frequency(time, signal, 5e-9, 5.1e-9)


def test_cycle_swing_is_peak_to_peak():
    time = grid(4e-9)
    amplitude = np.where(time < 2e-9, 0.8, 0.3)
    signal = amplitude * np.sin(2 * np.pi * F0 * time)
    crossings = oscillation.rising_crossings(time, signal)
    swings = oscillation.cycle_swing(time, signal, crossings)
    assert np.allclose(swings[:9], 1.6, rtol=1e-3)
    assert np.allclose(swings[-9:], 0.6, rtol=1e-3)


def test_falling_edge_of_release():
    time = grid(40e-9, step=10e-12)
    core_pd = np.interp(time, [0, 10e-9, 10.05e-9, 30e-9, 30.05e-9], [0, 0, 1.2, 1.2, 0])
    assert oscillation.falling_edge(time, core_pd) == pytest.approx(30.025e-9, abs=1e-12)
    with pytest.raises(ValueError):
        oscillation.falling_edge(time, np.full_like(time, 1.2))


# wake-up

def test_never_starts():
    time, _ = wake_signal(lambda t: 0 * t)
    noise = 1e-6 * np.random.default_rng(2).standard_normal(time.size)
    result = oscillation.wake_time(time, noise, RELEASE)
    assert not result.settled
    assert result.t_wake == pytest.approx(END - RELEASE, rel=1e-3)


def test_still_growing_below_swing():
    time, signal = wake_signal(lambda t: 0.5 * np.exp((t - 100e-9) / 20e-9))
    result = oscillation.wake_time(time, signal, RELEASE)
    assert not result.settled
    assert result.t_wake == pytest.approx(END - RELEASE, rel=1e-3)


def test_still_drifting_above_swing():
    time, signal = wake_signal(lambda t: np.full_like(t, 1.0),
                               lambda t: F0 * (1 + 0.1 * np.exp(-t / 40e-9)))
    result = oscillation.wake_time(time, signal, RELEASE)
    assert not result.settled
    assert result.t_wake == pytest.approx(END - RELEASE, rel=1e-3)


def test_exponential_start():
    tau = 4e-9
    time, signal = wake_signal(lambda t: 1.5 * (1 - np.exp(-t / tau)))
    result = oscillation.wake_time(time, signal, RELEASE)
    assert result.settled
    assert result.swing == pytest.approx(3.0, rel=1e-3)
    assert result.frequency == pytest.approx(F0, rel=1e-6)
    assert abs(result.t_wake - tau * np.log(10)) < 1 / F0


def test_release_time_is_the_origin():
    tau = 4e-9
    time, signal = wake_signal(lambda t: 1.5 * (1 - np.exp(-t / tau)), release=45e-9)
    result = oscillation.wake_time(time, signal, 45e-9)
    assert abs(result.t_wake - tau * np.log(10)) < 1 / F0
    assert result.run_length == pytest.approx(END - 45e-9, rel=1e-3)


@pytest.mark.parametrize("cycles", [1, 2])
def test_frequency_settles_after_amplitude(cycles):
    tau = 5e-9
    time, signal = wake_signal(lambda t: 1.0 * (1 - np.exp(-t / 0.5e-9)),
                               lambda t: F0 * (1 + 0.02 * np.exp(-t / tau)))
    result = oscillation.wake_time(time, signal, RELEASE, cycles=cycles)
    assert result.settled
    assert abs(result.t_wake - tau * np.log(4)) < cycles / F0


def test_amplitude_settles_after_frequency():
    time, signal = wake_signal(lambda t: 1.0 * (1 - np.exp(-t / 6e-9)),
                               lambda t: F0 * (1 + 0.02 * np.exp(-t / 1e-9)))
    result = oscillation.wake_time(time, signal, RELEASE)
    assert abs(result.t_wake - 6e-9 * np.log(10)) < 1 / F0


def test_wake_bad_release():
    time, signal = wake_signal(lambda t: np.full_like(t, 1.0))
    with pytest.raises(ValueError):
        oscillation.wake_time(time, signal, END + 1e-9)
    with pytest.raises(ValueError):
        oscillation.wake_time(time, signal, END - 10e-9)


# settled step

def tune_disturbance(step, tau=3e-9, final=0.6, ripple=0.0):
    """A node held at final until release, kicked by step at release and decaying with tau."""
    time = grid(100e-9, step=2e-12)
    after = np.clip(time - RELEASE, 0, None)
    kick = np.where(time > RELEASE, step * np.exp(-after / tau), 0.0)
    return time, final + kick + ripple * np.sin(2 * np.pi * 2 * F0 * time)


@pytest.mark.parametrize("step", [8e-3, -8e-3, 20e-3])
def test_settled_step_sign_and_size(step):
    time, signal = tune_disturbance(step)
    value, when = oscillation.settled_step(time, signal, RELEASE)
    assert value == pytest.approx(step, rel=1e-2)
    assert when == pytest.approx(RELEASE, abs=10e-12)


def test_settled_step_against_a_slow_tail():
    # the final mean still holds part of a 20 ns decay, and the step is read from it
    time, signal = tune_disturbance(10e-3, tau=20e-9)
    tail = time >= time[-1] - 20e-9
    final = np.mean(signal[tail])
    value, _ = oscillation.settled_step(time, signal, RELEASE)
    assert value == pytest.approx(0.6 + 10e-3 - final, rel=1e-2)
    assert final - 0.6 > 0.3e-3


def test_settled_step_averages_ripple():
    time, signal = tune_disturbance(5e-3, ripple=20e-3)
    assert oscillation.settled_step(time, signal, RELEASE)[0] > 20e-3
    value, _ = oscillation.settled_step(time, signal, RELEASE, average=1 / F0)
    assert value == pytest.approx(5e-3 * np.exp(-0.5 / F0 / 3e-9), rel=3e-2)


def test_settled_step_later_larger_departure():
    time, signal = tune_disturbance(4e-3)
    signal = signal - 9e-3 * np.exp(-((time - 50e-9) / 1e-9) ** 2)
    value, when = oscillation.settled_step(time, signal, RELEASE)
    assert value == pytest.approx(-9e-3, rel=1e-2)
    assert when == pytest.approx(50e-9, abs=10e-12)


def test_settled_step_ignores_before_release():
    time, signal = tune_disturbance(4e-3)
    signal = signal + np.where(time < RELEASE - 1e-9, 50e-3, 0.0)
    assert oscillation.settled_step(time, signal, RELEASE)[0] == pytest.approx(4e-3, rel=1e-2)


def test_settled_step_bad_input():
    time, signal = tune_disturbance(4e-3)
    with pytest.raises(ValueError):
        oscillation.settled_step(time, signal, time[-1] + 1e-9)
    with pytest.raises(ValueError):
        oscillation.settled_step(time, signal, time[-1] - 10e-9)
    with pytest.raises(ValueError):
        oscillation.settled_step(time, signal, RELEASE, average=200e-9)
    with pytest.raises(ValueError):
        oscillation.settled_step(time, signal[:-1], RELEASE)


def expected_departure(step, delay, average, tau=3e-9):
    return step * tau / average * (np.exp(-delay / tau) - np.exp(-(delay + average) / tau))


@pytest.mark.parametrize("step", [30e-3, -30e-3, 120e-3])
def test_departure_after_release(step):
    time, signal = tune_disturbance(step, final=0.0)
    value = oscillation.departure_after(time, signal, RELEASE, 1e-9, 0.2e-9)
    assert value == pytest.approx(expected_departure(step, 1e-9, 0.2e-9), rel=1e-2)


def test_departure_averages_ripple_and_ignores_before_release():
    time, signal = tune_disturbance(30e-3, final=0.0, ripple=50e-3)
    signal = signal + np.where(time < RELEASE, 0.4, 0.0)
    value = oscillation.departure_after(time, signal, RELEASE, 1e-9, 1 / F0)
    assert value == pytest.approx(expected_departure(30e-3, 1e-9, 1 / F0), rel=3e-2)


def test_departure_bad_input():
    time, signal = tune_disturbance(30e-3)
    with pytest.raises(ValueError):
        oscillation.departure_after(time, signal, time[-1] - 0.1e-9, 1e-9, 0.2e-9)
    with pytest.raises(ValueError):
        oscillation.departure_after(time, signal, RELEASE, 1e-9, 0.0)
    with pytest.raises(ValueError):
        oscillation.departure_after(time, signal[:-1], RELEASE, 1e-9, 0.2e-9)


# terminal voltage

def test_largest_terminal_voltage():
    time = np.linspace(0, 1e-9, 101)
    nodes = {"tank_p": 1.2 + 1.5 * np.sin(2 * np.pi * F0 * time),
             "tank_n": 1.2 - 1.5 * np.sin(2 * np.pi * F0 * time),
             "ct": np.full_like(time, 1.2)}
    pairs = [("tank_p", "ct"), ("tank_n", "0"), ("tank_n", "tank_p")]
    value, worst = oscillation.largest_terminal_voltage(nodes, pairs)
    assert value == pytest.approx(3.0, rel=1e-3)
    assert worst == ("tank_n", "tank_p")
    assert oscillation.largest_terminal_voltage(nodes, pairs[::-1])[0] == value
    assert oscillation.largest_terminal_voltage(nodes, [("ct", "tank_p")])[0] == pytest.approx(1.5, rel=1e-3)
    with pytest.raises(KeyError):
        oscillation.largest_terminal_voltage(nodes, [("tank_p", "drain")])
    with pytest.raises(ValueError):
        oscillation.largest_terminal_voltage(nodes, [])


# tuning

def band(order=1, tune_sign=1, gap_after=3, swings=None):
    """Codes 80 MHz apart with 120 MHz of tuning each, and one 10 MHz gap."""
    table = {}
    for code in range(8):
        position = code if order > 0 else 7 - code
        low = 5400e6 - 80e6 * position - (50e6 if position > gap_after else 0)
        for tune, frequency in ((0.2, low), (1.0, low + 120e6)):
            if tune_sign < 0:
                frequency = 2 * low + 120e6 - frequency
            swing = swings.get((code, tune), 4.0) if swings else 4.0
            table[(code, tune)] = (frequency, swing)
    table[(4, 0.6)] = (4990e6, 4.0)
    return table


def test_tuning_figures():
    result = oscillation.tuning_figures(band())
    assert result["f_high_mhz"] == pytest.approx(5520)
    assert result["f_low_mhz"] == pytest.approx(5400 - 560 - 50)
    assert result["overlap_mhz"] == pytest.approx(-10)
    assert result["f_mid_mhz"] == pytest.approx(4990)


@pytest.mark.parametrize("order, tune_sign", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
def test_overlap_in_either_order(order, tune_sign):
    assert oscillation.tuning_figures(band(order, tune_sign))["overlap_mhz"] == pytest.approx(-10)


@pytest.mark.parametrize("gap_after", [0, 6])
def test_worst_overlap_first_and_last(gap_after):
    assert oscillation.tuning_figures(band(gap_after=gap_after))["overlap_mhz"] == pytest.approx(-10)
    assert oscillation.tuning_figures(band(gap_after=7))["overlap_mhz"] == pytest.approx(40)


@pytest.mark.parametrize("corner", [(0, 0.2), (7, 1.0), (3, 1.0)])
def test_least_swing(corner):
    swings = {corner: 1.1, (5, 0.2): 1.3}
    assert oscillation.tuning_figures(band(swings=swings))["swing_min_vpp"] == pytest.approx(1.1)


def test_mid_point_is_not_a_band_edge():
    table = band()
    table[(4, 0.6)] = (4000e6, 0.1)
    result = oscillation.tuning_figures(table)
    assert result["f_mid_mhz"] == pytest.approx(4000)
    assert result["f_low_mhz"] == pytest.approx(4790)
    assert result["swing_min_vpp"] == pytest.approx(4.0)


def test_tuning_missing_or_bad_run():
    table = band()
    del table[(6, 1.0)]
    with pytest.raises(KeyError):
        oscillation.tuning_figures(table)
    table = band()
    table[(2, 0.2)] = (float("nan"), 4.0)
    with pytest.raises(ValueError):
        oscillation.tuning_figures(table)


# command line

def test_wake_command(tmp_path, monkeypatch, capsys):
    tau = 4e-9
    time, signal = wake_signal(lambda t: 1.5 * (1 - np.exp(-t / tau)))
    core_pd = np.where(time < RELEASE, 1.2, 0.0)
    save(tmp_path / "wake.txt", {"time": time, "v(tank_p)": 1.2 + signal / 2,
                                 "v(tank_n)": 1.2 - signal / 2, "v(core_pd)": core_pd})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oscillation.main(["wake", "wake.txt", "--release-signal", "core_pd",
                         "--pair", "tank_p:tank_n", "--pair", "tank_p:0"]) == 0
    result = figures(capsys.readouterr().out)
    assert abs(result["t_wake_ns"] - tau * np.log(10) * 1e9) < 0.2
    assert result["vmax_v"] == pytest.approx(1.95, rel=1e-3)


def test_wake_command_not_settled(tmp_path, capsys):
    time, _ = wake_signal(lambda t: 0 * t)
    save(tmp_path / "wake.txt", {"time": time, "v(tank_p)": np.full_like(time, 1.2),
                                 "v(tank_n)": np.full_like(time, 1.2)})
    assert oscillation.main(["wake", str(tmp_path / "wake.txt"), "--release", str(RELEASE)]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["t_wake_ns"] == pytest.approx(100, rel=1e-3)
    assert "not settled" in captured.err


def test_command_fails_on_bad_input(tmp_path, capsys):
    assert oscillation.main(["wake", str(tmp_path / "absent.txt"), "--release", "30e-9"]) != 0
    (tmp_path / "short.txt").write_text("time v(tank_p) v(tank_n)\n0 0 0\n1e-9 1 -1\n")
    assert oscillation.main(["wake", str(tmp_path / "short.txt"), "--release", "0.5e-9"]) != 0
    assert oscillation.main(["wake", str(tmp_path / "short.txt")]) != 0
    assert oscillation.main(["vmax", str(tmp_path / "short.txt"), "--pair", "tank_p"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("measure.oscillation") == 4


def test_module_entry_point(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.oscillation", "freq", str(tmp_path / "absent.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "absent.txt" in done.stderr and done.stdout == ""


def test_tuning_command(tmp_path, capsys):
    table = band(swings={(7, 0.2): 1.4})
    time = grid(3e-9, step=2e-12)
    for (code, tune), (frequency, swing) in table.items():
        signal = swing / 2 * np.sin(2 * np.pi * frequency * time)
        save(tmp_path / f"tune_{code}_{tune:.1f}.txt",
             {"time": time, "v(tank_p)": 0.6 + signal / 2, "v(tank_n)": 0.6 - signal / 2})
    assert oscillation.main(["tuning", str(tmp_path / "tune_{code}_{tune}.txt"), "--window", "2e-9"]) == 0
    result = figures(capsys.readouterr().out)
    assert list(result) == ["f_low_mhz", "f_high_mhz", "overlap_mhz", "swing_min_vpp", "f_mid_mhz"]
    assert result["overlap_mhz"] == pytest.approx(-10, abs=0.1)
    assert result["swing_min_vpp"] == pytest.approx(1.4, rel=1e-3)
    assert result["f_mid_mhz"] == pytest.approx(4990, rel=1e-5)
    (tmp_path / "tune_5_1.0.txt").unlink()
    assert oscillation.main(["tuning", str(tmp_path / "tune_{code}_{tune}.txt"), "--window", "2e-9"]) != 0


def test_vmax_command_named_figure(tmp_path, capsys):
    (tmp_path / "nodes.txt").write_text("time v(gate) v(rail)\n0 0.2 1.2\n1e-9 -0.3 1.1\n2e-9 0.9 1.2\n")
    assert oscillation.main(["vmax", str(tmp_path / "nodes.txt"), "--name", "vgs_lv_max_v",
                         "--pair", "rail:gate", "--pair", "gate:0"]) == 0
    result = figures(capsys.readouterr().out)
    assert list(result) == ["vgs_lv_max_v"]
    assert result["vgs_lv_max_v"] == pytest.approx(1.4)


def test_step_command(tmp_path, monkeypatch, capsys):
    time, tune = tune_disturbance(-12e-3, ripple=5e-3)
    core_pd = np.where(time < RELEASE, 1.2, 0.0)
    save(tmp_path / "wake.txt", {"time": time, "v(vtune)": tune, "v(core_pd)": core_pd})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oscillation.main(["step", "wake.txt", "--release-signal", "core_pd", "--signal", "vtune",
                         "--average", str(1 / F0), "--name", "vtune_step_mv"]) == 0
    result = figures(capsys.readouterr().out)
    assert list(result) == ["vtune_step_mv"]
    assert result["vtune_step_mv"] == pytest.approx(12 * np.exp(-0.5 / F0 / 3e-9), rel=3e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_departure_command_takes_the_largest(tmp_path, capsys, order):
    time, small = tune_disturbance(-20e-3 * order, final=0.0)
    _, large = tune_disturbance(60e-3 * order, final=0.0)
    bias = np.full_like(time, 0.01)
    core_pd = np.where(time < RELEASE, 1.2, 0.0)
    save(tmp_path / "wake.txt", {"time": time, "v(side_a)": small + 0.01, "v(side_b)": large + 0.01,
                                 "v(bias)": bias, "v(core_pd)": core_pd})
    pairs = [option for pair in ["side_a:bias", "side_b:bias"][::order] for option in ("--pair", pair)]
    assert oscillation.main(["departure", str(tmp_path / "wake.txt"), "--release-signal", "core_pd",
                             "--delay", "1e-9", "--average", "0.2e-9", "--name", "side_mv"] + pairs) == 0
    result = figures(capsys.readouterr().out)
    assert list(result) == ["side_mv"]
    assert result["side_mv"] == pytest.approx(abs(expected_departure(60, 1e-9, 0.2e-9)), rel=1e-2)


def test_departure_command_fails_on_bad_input(tmp_path, capsys):
    time, side = tune_disturbance(30e-3, final=0.0)
    core_pd = np.where(time < RELEASE, 1.2, 0.0)
    save(tmp_path / "wake.txt", {"time": time, "v(side)": side, "v(core_pd)": core_pd})
    arguments = ["--release-signal", "core_pd", "--delay", "1e-9", "--average", "0.2e-9"]
    assert oscillation.main(["departure", str(tmp_path / "wake.txt"), "--pair", "side:bias"] + arguments) != 0
    assert oscillation.main(["departure", str(tmp_path / "wake.txt"), "--pair", "side"] + arguments) != 0
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert oscillation.main(["departure", str(tmp_path / "garbled.txt"), "--pair", "side:0"] + arguments) != 0
    assert capsys.readouterr().out == ""


def test_step_command_fails_on_bad_input(tmp_path, capsys):
    time, tune = tune_disturbance(8e-3)
    core_pd = np.where(time < RELEASE, 1.2, 0.0)
    save(tmp_path / "wake.txt", {"time": time, "v(vtune)": tune, "v(core_pd)": core_pd})
    arguments = ["--release-signal", "core_pd", "--signal", "vtune"]
    assert oscillation.main(["step", str(tmp_path / "wake.txt"), "--signal", "vtune"]) != 0
    assert oscillation.main(["step", str(tmp_path / "wake.txt"), "--release-signal", "core_pd",
                         "--signal", "vtun"]) != 0
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert oscillation.main(["step", str(tmp_path / "garbled.txt")] + arguments) != 0
    assert oscillation.main(["step", str(tmp_path / "absent.txt")] + arguments) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("measure.oscillation step") == 4
