from pathlib import Path

import numpy as np
import pytest

from measure import tank, waveforms

CASES = Path(__file__).parent / "cases"


def parallel_rlc(frequency, f0=5e9, q=12, resistance=830.0):
    omega, omega0 = 2 * np.pi * frequency, 2 * np.pi * f0
    inductance = resistance / (omega0 * q)
    capacitance = 1 / (omega0 ** 2 * inductance)
    return 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)


@pytest.mark.parametrize("frequency", [
    np.linspace(4e9, 6e9, 201),
    np.linspace(4e9, 6e9, 41),
    np.geomspace(1e9, 20e9, 300),
    np.linspace(4.013e9, 5.987e9, 17),
])
def test_q_of_12(frequency):
    f0, q = tank.resonance(frequency, parallel_rlc(frequency))
    assert f0 == pytest.approx(5e9, rel=1e-3)
    assert q == pytest.approx(12, rel=0.02)


def test_q_of_6_is_not_12():
    frequency = np.linspace(4e9, 6e9, 201)
    f0, q = tank.resonance(frequency, parallel_rlc(frequency, q=6))
    assert f0 == pytest.approx(5e9, rel=1e-3)
    assert q == pytest.approx(6, rel=0.02)


def test_reversed_source_and_scale():
    frequency = np.linspace(4e9, 6e9, 201)
    impedance = parallel_rlc(frequency, f0=5.2e9, q=12)
    assert tank.resonance(frequency, -3 * impedance) == pytest.approx(tank.resonance(frequency, impedance))


def test_ngspice_case():
    data = waveforms.read_waveforms(CASES / "rlc_ac.txt")
    f0, q = tank.resonance(data["frequency"], data["v(a)"])
    assert f0 == pytest.approx(5e9, rel=1e-3)
    assert q == pytest.approx(12, rel=0.02)


def test_mode_ratio_is_of_frequencies():
    frequency = np.linspace(3e9, 12e9, 901)
    cm = parallel_rlc(frequency, f0=10e9, q=12, resistance=300)
    dm = parallel_rlc(frequency, f0=5e9)
    assert tank.mode_ratio(frequency, cm, frequency, dm) == pytest.approx(2.0, rel=1e-3)
    assert tank.mode_ratio(frequency, dm, frequency, cm) == pytest.approx(0.5, rel=1e-3)


def test_nearest_peak():
    frequency = np.linspace(3e9, 12e9, 901)
    both = parallel_rlc(frequency, f0=5e9, q=12) + parallel_rlc(frequency, f0=10e9, q=6, resistance=500)
    assert tank.resonance(frequency, both)[0] == pytest.approx(5e9, rel=3e-3)
    f0, q = tank.resonance(frequency, both, near=9.5e9)
    assert f0 == pytest.approx(10e9, rel=1e-2)
    assert q < 9


@pytest.mark.parametrize("case", ["real", "short", "unsorted", "nan", "inductor", "length"])
def test_bad_impedance_fails(case):
    frequency = np.linspace(4e9, 6e9, 41)
    impedance = parallel_rlc(frequency)
    if case == "real":
        impedance = np.abs(impedance)
    elif case == "short":
        frequency, impedance = frequency[:3], impedance[:3]
    elif case == "unsorted":
        frequency = frequency[::-1]
    elif case == "nan":
        impedance[10] = np.nan
    elif case == "inductor":
        impedance = 1j * 2 * np.pi * frequency * 1e-9 + 0.5
    elif case == "length":
        impedance = impedance[:-1]
    with pytest.raises(ValueError):
        tank.resonance(frequency, impedance)


def write_ac(path, frequency, impedance):
    with open(path, "w") as stream:
        stream.write("frequency v(tank_p)-v(tank_n) v(tank_p)-v(tank_n)\n")
        for f, z in zip(frequency, impedance):
            stream.write(f"{f:.8e} {z.real:.8e} {z.imag:.8e}\n")


def test_commands(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(3e9, 12e9, 901)
    write_ac(tmp_path / "dm.txt", frequency, parallel_rlc(frequency, f0=5e9, q=12))
    write_ac(tmp_path / "cm.txt", frequency, parallel_rlc(frequency, f0=9.8e9, q=11, resistance=300))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tank.main(["ratio", "--cm", "cm.txt", "--dm", "dm.txt", "--code", "4"]) == 0
    assert tank.main(["q", "cm.txt", "--mode", "cm"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("w_ratio_code4 = ") and float(lines[0].split(" = ")[1]) == pytest.approx(1.96, rel=1e-3)
    assert lines[1].startswith("q_cm = ") and float(lines[1].split(" = ")[1]) == pytest.approx(11, rel=0.02)


def test_command_fails_on_bad_input(tmp_path, capsys):
    (tmp_path / "flat.txt").write_text("frequency v(a) v(a)\n" + "".join(
        f"{f:.3e} 1.0 0.0\n" for f in np.linspace(4e9, 6e9, 11)))
    assert tank.main(["q", str(tmp_path / "flat.txt"), "--mode", "dm"]) != 0
    assert tank.main(["q", str(tmp_path / "absent.txt"), "--mode", "dm"]) != 0
    assert tank.main(["q", str(CASES / "sine_tran.txt"), "--mode", "dm"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("measure.tank q") == 3


def write_sine(path, frequency, stop=10e-9, step=2e-12, amplitude=1.0):
    time = np.arange(0, stop, step)
    with open(path, "w") as stream:
        stream.write("time v(xcm.tank_p) v(xcm.tank_n)\n")
        for t in time:
            value = amplitude * np.sin(2 * np.pi * frequency * t)
            stream.write(f"{t:.9e} {1.0 + value / 2:.9e} {1.0 - value / 2:.9e}\n")


def test_resonance_against_oscillation():
    frequency = np.linspace(3e9, 12e9, 901)
    cm = parallel_rlc(frequency, f0=10e9, q=12, resistance=300)
    assert tank.resonance_to_oscillation(frequency, cm, 5e9) == pytest.approx(1.0, rel=1e-3)
    assert tank.resonance_to_oscillation(frequency, cm, 4.9e9) == pytest.approx(10 / 9.8, rel=1e-3)
    assert tank.resonance_to_oscillation(frequency, cm, 10e9) == pytest.approx(0.5, rel=1e-3)
    for bad in (0.0, -5e9, np.nan, np.inf):
        with pytest.raises(ValueError):
            tank.resonance_to_oscillation(frequency, cm, bad)


def test_oscillating_command(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(3e9, 12e9, 901)
    write_ac(tmp_path / "cm.txt", frequency, parallel_rlc(frequency, f0=10.2e9, q=2, resistance=300))
    write_sine(tmp_path / "osc.txt", 4.9e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["oscillating", "--cm", "cm.txt", "--osc", "osc.txt", "--plus", "xcm.tank_p", "--minus", "xcm.tank_n",
                 "--start", "5e-9"]
    assert tank.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_osc_mhz"]) == pytest.approx(4900, rel=1e-4)
    assert float(figures["w_cm_over_2f0"]) == pytest.approx(10.2 / 9.8, rel=2e-3)
    assert float(figures["swing_vpp"]) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("case", ["absent", "flat", "swapped_columns", "late_start"])
def test_oscillating_command_fails(tmp_path, monkeypatch, capsys, case):
    frequency = np.linspace(3e9, 12e9, 901)
    write_ac(tmp_path / "cm.txt", frequency, parallel_rlc(frequency, f0=10e9, q=2, resistance=300))
    write_sine(tmp_path / "osc.txt", 5e9, amplitude=0.0 if case == "flat" else 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cm, osc, start = "cm.txt", "osc.txt", "5e-9"
    if case == "absent":
        osc = "absent.txt"
    elif case == "swapped_columns":
        cm, osc = "osc.txt", "cm.txt"
    elif case == "late_start":
        start = "9.9e-9"
    arguments = ["oscillating", "--cm", cm, "--osc", osc, "--plus", "xcm.tank_p", "--minus", "xcm.tank_n",
                 "--start", start]
    assert tank.main(arguments) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "measure.tank oscillating" in captured.err


def test_oscillation_figures():
    time = np.arange(0, 10e-9, 1e-12)
    f0 = 5e9
    differential = 2.0 * np.sin(2 * np.pi * f0 * time)
    common = 1.1 + 0.05 * np.cos(2 * np.pi * 2 * f0 * time + 0.3)
    current = 3e-3 + 1e-3 * np.sin(2 * np.pi * 2 * f0 * time)
    figures = tank.oscillation_figures(time, common + differential / 2, common - differential / 2, 2e-9, current)
    assert figures["f_osc_mhz"] == pytest.approx(5000, rel=1e-5)
    assert figures["swing_vpp"] == pytest.approx(4.0, rel=1e-3)
    assert figures["cm_2f0_v"] == pytest.approx(0.05, rel=1e-3)
    assert figures["vdrain_min_v"] == pytest.approx(1.1 - 0.05 - 1.0, abs=2e-3)
    assert figures["i_core_ma"] == pytest.approx(3.0, rel=1e-3)

    # the plus and minus nodes swapped give the same figures, a 4 f0 common mode gives no 2 f0 part
    swapped = tank.oscillation_figures(time, common - differential / 2, common + differential / 2, 2e-9)
    assert swapped["cm_2f0_v"] == pytest.approx(0.05, rel=1e-3)
    fourth = 1.1 + 0.05 * np.cos(2 * np.pi * 4 * f0 * time)
    assert tank.oscillation_figures(time, fourth + differential / 2, fourth - differential / 2, 2e-9)["cm_2f0_v"] < 1e-3


@pytest.mark.parametrize("case", ["flat", "short_current", "late", "nan"])
def test_oscillation_figures_fail(case):
    time = np.arange(0, 10e-9, 1e-12)
    differential = np.sin(2 * np.pi * 5e9 * time)
    plus, minus, current, start = 1 + differential / 2, 1 - differential / 2, None, 2e-9
    if case == "flat":
        plus = minus.copy()
    elif case == "short_current":
        current = np.zeros(time.size - 1)
    elif case == "late":
        start = 9.5e-9
    elif case == "nan":
        plus[5000] = np.nan
    with pytest.raises(ValueError):
        tank.oscillation_figures(time, plus, minus, start, current)


def test_loop_gain():
    frequency = np.linspace(4e9, 6e9, 21)
    pair = -4e-3 + 1j * 2 * np.pi * frequency * 50e-15
    rest = 1e-3 + 1j * 2 * np.pi * frequency * 150e-15
    assert tank.loop_gain(frequency, pair, rest, 5.05e9) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        tank.loop_gain(frequency, rest, pair, 5e9)
    ramp = -(2e-3 + 2e-3 * (frequency - 4e9) / 2e9) + 0j
    assert tank.loop_gain(frequency, ramp, rest, 5.5e9) == pytest.approx(3.5)
    for at in (3.9e9, 6.1e9):
        with pytest.raises(ValueError):
            tank.loop_gain(frequency, pair, rest, at)
    with pytest.raises(ValueError):
        tank.loop_gain(frequency, pair, -rest, 5e9)
    with pytest.raises(ValueError):
        tank.loop_gain(frequency, pair.real, rest, 5e9)
