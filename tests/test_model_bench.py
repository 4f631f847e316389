from pathlib import Path

import numpy as np
import pytest

from measure import model_bench, netlist, waveforms
from measure.spice import BenchError

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 5e9
OMEGA = 2 * np.pi * FREQUENCY


def sine_current(conductance, capacitance, mean=0.0, amplitude=2.0, cycles=6, points=1200):
    time = np.linspace(0, cycles / FREQUENCY, points)
    current = amplitude * (conductance * np.sin(OMEGA * time) + capacitance * OMEGA * np.cos(OMEGA * time)) + mean
    return time, current


def test_fundamental_reads_conductance_capacitance_and_mean():
    time, current = sine_current(-1.5e-3, 230e-15, mean=3e-3)
    conductance, capacitance, mean = model_bench.fundamental(time, current, 2.0, FREQUENCY)
    assert conductance == pytest.approx(-1.5e-3, rel=1e-3)
    assert capacitance == pytest.approx(230e-15, rel=1e-3)
    assert mean == pytest.approx(3e-3, rel=1e-3)


def test_fundamental_tells_an_inductive_current_by_its_sign():
    time, current = sine_current(0.5e-3, -100e-15)
    conductance, capacitance, _ = model_bench.fundamental(time, current, 2.0, FREQUENCY)
    assert capacitance == pytest.approx(-100e-15, rel=1e-3)
    assert conductance == pytest.approx(0.5e-3, rel=1e-3)


def test_fundamental_ignores_harmonics_and_scales_with_the_amplitude():
    time, current = sine_current(1e-3, 200e-15, amplitude=1.0)
    current = current + 1e-3 * np.sin(3 * OMEGA * time) + 2e-3 * np.cos(2 * OMEGA * time)
    conductance, capacitance, _ = model_bench.fundamental(time, current, 1.0, FREQUENCY)
    assert conductance == pytest.approx(1e-3, rel=1e-3)
    assert capacitance == pytest.approx(200e-15, rel=1e-3)
    half, _, _ = model_bench.fundamental(time, current, 2.0, FREQUENCY)
    assert half == pytest.approx(0.5e-3, rel=1e-3)


def test_fundamental_refuses_a_short_or_garbled_run():
    time, current = sine_current(1e-3, 200e-15, cycles=1)
    with pytest.raises(ValueError, match="fewer"):
        model_bench.fundamental(time, current, 2.0, FREQUENCY)
    time, current = sine_current(1e-3, 200e-15)
    with pytest.raises(ValueError):
        model_bench.fundamental(time[::-1], current, 2.0, FREQUENCY)
    with pytest.raises(ValueError):
        model_bench.fundamental(time, current[:-1], 2.0, FREQUENCY)
    with pytest.raises(ValueError):
        model_bench.fundamental(time, current, 0.0, FREQUENCY)


def test_tank_instance_puts_each_group_behind_its_own_ammeters():
    split = netlist.split_analog(CASES / "analog_flat.sp")
    lines = model_bench.tank_instance("t0", 5, 0.6, "vdd_low", split, "dc 0 sin(0 1 5e9)", "1 V peak")
    for block in model_bench.BLOCKS:
        assert f"vt0_{block}_p t0_p t0_{block}_p 0" in lines and f"vt0_{block}_n t0_n t0_{block}_n 0" in lines
    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("xt0_")}
    assert instances.pop("xt0_coil") == ["t0_p", "t0_n", "t0_ct", "hinco_coils"]
    assert sorted(instances) == sorted(f"xt0_{block}" for block in model_bench.BLOCKS)
    for block in model_bench.BLOCKS:
        pins = dict(zip(split.ports, instances[f"xt0_{block}"]))
        assert instances[f"xt0_{block}"][-1] == f"hinco_analog_{block}"
        assert pins["tank_p"] == f"t0_{block}_p" and pins["tank_n"] == f"t0_{block}_n"
        assert pins["ct"] == "t0_ct" and pins["vdd"] == "vdd_low" and pins["vss"] == "0"
        assert [pins[f"code{bit}"] for bit in range(3)] == ["hi", "lo", "hi"]
        assert (pins["core_pd"], pins["buf_pd"], pins["kick"], pins["buf_en"]) == ("lo", "lo", "lo", "vdd_low")
        assert pins["vtune"] == "t0_tune" and pins["out_p"] == "t0_out_p"
    assert "vt0_dm t0_p t0_n dc 0 sin(0 1 5e9)" in lines and "vt0_tune t0_tune 0 0.600000" in lines


def test_tank_instance_of_a_schematic_leaves_the_wiring_out(schematic):
    lines = model_bench.tank_instance("t1", 0, 0.2, "vdd", netlist.split_analog(schematic), "dc 0", "none")
    assert not any(line.startswith("xt1_wiring ") for line in lines)
    assert "vt1_wiring_p t1_p t1_wiring_p 0" in lines
    assert any(line.startswith("xt1_header ") for line in lines)


def test_tank_instance_refuses_a_port_it_does_not_drive(tmp_path):
    text = (CASES / "analog_flat.sp").read_text().replace("tank_p tank_n\n+ ct", "tank_p tank_n\n+ ct spare")
    path = tmp_path / "analog.sp"
    path.write_text(text)
    with pytest.raises(BenchError, match="spare"):
        model_bench.tank_instance("t0", 5, 0.6, "vdd", netlist.split_analog(path), "dc 0", "none")


def test_oscillator_deck_runs_the_macro_with_its_coils_beside_it():
    deck = model_bench.oscillator_deck([".include cells.spice"], [(3, 0.6)]).splitlines()
    assert ("xdut vdd 0 core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct hinco_analog"
            in deck)
    assert "xcoil tank_p tank_n ct hinco_coils" in deck
    assert "save tank_p tank_n" in deck and "wrdata osc_3_0.6.txt v(tank_p) v(tank_n)" in deck
    assert not any("hinco_analog.sp" in line for line in deck)


def write_table(path, columns):
    with open(path, "w") as stream:
        waveforms.write_table(stream, columns)


def test_read_tank_reads_each_block_behind_its_ammeters(tmp_path):
    time = np.linspace(0, 6 / FREQUENCY, 1500)
    columns = {"time": time}
    expected = {}
    for index, block in enumerate(model_bench.BLOCKS):
        conductance, capacitance = (index - 2) * 1e-4, (index + 1) * 10e-15
        _, current = sine_current(conductance, capacitance, amplitude=2.0, cycles=6, points=1500)
        # equal and opposite on the two sides, with a common mean drawn into both
        columns[f"i(vt0_{block}_p)"] = current + 1e-3
        columns[f"i(vt0_{block}_n)"] = -current + 1e-3
        expected[block] = (conductance, capacitance)
    columns["v(t0_ct)"] = 1.1 + 0.1 * np.cos(2 * OMEGA * time)
    write_table(tmp_path / "tanks.txt", columns)
    found, centre = model_bench.read_tank(tmp_path / "tanks.txt", "t0", 2.0)
    assert centre == pytest.approx(1.1, rel=1e-3)
    for block, (conductance, capacitance) in expected.items():
        assert found[block][0] == pytest.approx(conductance, rel=1e-3, abs=1e-8)
        assert found[block][1] == pytest.approx(capacitance, rel=1e-3)
        assert found[block][2] == pytest.approx(2e-3, rel=1e-3)


def test_read_tank_refuses_a_missing_block(tmp_path):
    time = np.linspace(0, 6 / FREQUENCY, 100)
    write_table(tmp_path / "tanks.txt", {"time": time, "i(vt0_pair_p)": time, "i(vt0_pair_n)": time})
    with pytest.raises(KeyError):
        model_bench.read_tank(tmp_path / "tanks.txt", "t0", 2.0)


def test_coil_from_reads_an_inductance_and_its_loss(tmp_path):
    frequency = np.linspace(3e9, 7e9, 5)
    admittance = 1e-3 + 1 / (1j * 2 * np.pi * frequency * 4.6e-9)
    # ngspice writes a complex vector as two columns of one name, and the source's current is the coil's turned
    lines = [" frequency i(vcoil) i(vcoil)"]
    lines += [f" {f:.9e} {-y.real:.9e} {-y.imag:.9e}" for f, y in zip(frequency, admittance)]
    (tmp_path / "coil.txt").write_text("\n".join(lines) + "\n")
    coil = model_bench.coil_from(tmp_path / "coil.txt")
    assert np.allclose(coil.inductance, 4.6e-9)
    assert np.allclose(coil.conductance, 1e-3)


def test_kick_from_reads_the_charge_and_its_moment(tmp_path):
    time = np.linspace(0, 4e-9, 4001)
    fire = np.where(time < 0.5e-9, 0.0, 1.2)
    pulled = 4e-3 * np.clip(1 - np.abs(time - 1.3e-9) / 50e-12, 0, None)
    # the source that holds the tank gives the pulled current as a negative one, and a small push at the edge stays out
    push = 1e-3 * np.clip(1 - np.abs(time - 1.0e-9) / 20e-12, 0, None)
    write_table(tmp_path / "kick.txt", {"time": time, "v(fire)": fire, "i(vtank)": push - pulled})
    kick = model_bench.kick_from(tmp_path / "kick.txt", 1.2)
    assert kick.charge == pytest.approx(4e-3 * 50e-12, rel=1e-2)
    assert kick.delay == pytest.approx(0.8e-9, abs=2e-12)


def test_kick_from_tells_the_sign_of_the_pull(tmp_path):
    time = np.linspace(0, 4e-9, 4001)
    fire = np.where(time < 0.5e-9, 0.0, 1.2)
    pulled = 4e-3 * np.clip(1 - np.abs(time - 1.3e-9) / 50e-12, 0, None)
    write_table(tmp_path / "kick.txt", {"time": time, "v(fire)": fire, "i(vtank)": pulled})
    with pytest.raises(BenchError, match="no charge"):
        model_bench.kick_from(tmp_path / "kick.txt", 1.2)


def test_kick_from_refuses_a_pulse_that_never_ends_or_no_edge(tmp_path):
    time = np.linspace(0, 4e-9, 4001)
    fire = np.where(time < 0.5e-9, 0.0, 1.2)
    write_table(tmp_path / "kick.txt", {"time": time, "v(fire)": fire, "i(vtank)": np.where(time > 1e-9, -1e-3, 0.0)})
    with pytest.raises(BenchError, match="end of the run"):
        model_bench.kick_from(tmp_path / "kick.txt", 1.2)
    write_table(tmp_path / "kick.txt", {"time": time, "v(fire)": 0 * time, "i(vtank)": 0 * time})
    with pytest.raises(BenchError, match="rises 0 times"):
        model_bench.kick_from(tmp_path / "kick.txt", 1.2)
