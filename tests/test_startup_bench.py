import numpy as np
import pytest

from measure import startup_bench
from measure.spice import BenchError


class Data(dict):
    scale = "frequency"
    path = "startup.txt"


def tank_data(code, f0=5e9, conductance_pair=-3e-3, conductance_rest=1e-3, capacitance=300e-15):
    """A parallel tank whose pair and rest add up to a resonance at f0."""
    frequency = np.linspace(3e9, 8e9, 501)
    omega = 2 * np.pi * frequency
    inductance = 1 / ((2 * np.pi * f0) ** 2 * capacitance)
    pair = conductance_pair + 1j * omega * 50e-15
    rest = conductance_rest + 1j * omega * (capacitance - 50e-15) + 1 / (1j * omega * inductance)
    key = f"s{code}"
    return Data({"frequency": frequency + 0j, f"i(v{key}_dm)": -(pair + rest),
                 f"i(v{key}_pair_p)": pair, f"i(v{key}_pair_n)": -pair})


def test_figures_read_the_loop_gain_at_the_resonance():
    found = startup_bench.figures(tank_data(7), 7)
    assert found["loop_gain_code7"] == pytest.approx(3.0, rel=1e-6)
    assert found["f_dm_code7_mhz"] == pytest.approx(5000, rel=1e-3)
    assert found["g_pair_code7_ms"] == pytest.approx(-3.0, rel=1e-6)
    assert found["g_rest_code7_ms"] == pytest.approx(1.0, rel=1e-6)


def test_a_tank_without_loss_or_resonance_fails():
    with pytest.raises(ValueError):
        startup_bench.figures(tank_data(0, conductance_rest=0), 0)
    with pytest.raises(BenchError):
        startup_bench.figures(tank_data(0, f0=9e9), 0)


def test_resonance_needs_one_rising_zero():
    frequency = np.linspace(1, 10, 10)
    assert startup_bench.resonance(frequency, frequency - 4.5) == pytest.approx(4.5)
    with pytest.raises(BenchError):
        startup_bench.resonance(frequency, np.sin(2 * frequency))
