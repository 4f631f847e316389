from pathlib import Path

import numpy as np
import pytest

from measure import netlist, pnoise_bench, spice
from measure.phase_noise import Isf

TWO_PI = 2 * np.pi
PERIOD = 2e-10


# injection times

def test_injection_times():
    moments = pnoise_bench.injection_times(1e-9, PERIOD, count=16, spacing=6)
    assert moments.size == 16
    assert moments[0] == pytest.approx(1e-9 + PERIOD / 32)
    assert np.allclose(np.diff(moments), (6 + 1 / 16) * PERIOD)
    fraction = np.mod((moments - 1e-9) / PERIOD, 1)
    assert np.allclose(fraction, (np.arange(16) + 0.5) / 16)


@pytest.mark.parametrize("crossing, period, count, spacing", [
    (1e-9, 0.0, 16, 6), (1e-9, -PERIOD, 16, 6), (np.nan, PERIOD, 16, 6), (1e-9, PERIOD, 0, 6), (1e-9, PERIOD, 16, 0)])
def test_bad_injection_times_fail(crossing, period, count, spacing):
    with pytest.raises(ValueError):
        pnoise_bench.injection_times(crossing, period, count, spacing)


# pulses

@pytest.mark.parametrize("charge", [1.5e-15, -1.5e-15])
def test_triangles_carry_the_charge(charge):
    moments = np.array([1e-9, 2e-9, 3.5e-9])
    corners = pnoise_bench.triangle_pwl(moments, charge, 8e-12)
    time, current = corners[:, 0], corners[:, 1]
    assert np.all(np.diff(time) > 0)
    assert np.trapezoid(current, time) == pytest.approx(3 * charge, rel=1e-12)
    peaks = time[np.abs(current) > 0]
    assert np.allclose(peaks, moments)
    assert np.all(np.sign(current[np.abs(current) > 0]) == np.sign(charge))


@pytest.mark.parametrize("moments, charge, width", [
    ([1e-9, 1.005e-9], 1e-15, 8e-12), ([2e-9, 1e-9], 1e-15, 8e-12), ([3e-12], 1e-15, 8e-12),
    ([1e-9], 0.0, 8e-12), ([1e-9], 1e-15, 0.0), ([], 1e-15, 8e-12)])
def test_bad_pulses_fail(moments, charge, width):
    with pytest.raises(ValueError):
        pnoise_bench.triangle_pwl(moments, charge, width)


# periodic interpolation

def test_interpolation_wraps_around():
    phase = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 3.0, -1.0, 5.0])
    at = np.array([0.5, 3.0, 6.0 + (TWO_PI - 5.5) / 2, 0.1, TWO_PI + 2.0, -TWO_PI + 4.0])
    gap = TWO_PI + 0.5 - 6.0
    expected = [1.0, 1.0, 3.0, 5.0 + (1.0 - 5.0) * (TWO_PI + 0.1 - 6.0) / gap, 3.0, -1.0]
    assert np.allclose(pnoise_bench.periodic_interp(phase, values, at), expected)
    order = [2, 0, 3, 1]
    assert np.allclose(pnoise_bench.periodic_interp(phase[order], values[order], at), expected)


def test_interpolation_of_a_cosine():
    phase = TWO_PI * (np.arange(64) + 0.3) / 64
    at = np.linspace(0, TWO_PI, 101)
    assert np.allclose(pnoise_bench.periodic_interp(phase, np.cos(phase), at), np.cos(at), atol=2e-3)


@pytest.mark.parametrize("case", ["length", "same", "nan", "one"])
def test_bad_interpolation_fails(case):
    phase, values = np.array([0.0, 1.0, 2.0, 3.0]), np.array([1.0, 2.0, 3.0, 4.0])
    if case == "length":
        values = values[:3]
    elif case == "same":
        phase[3] = TWO_PI
    elif case == "nan":
        values[1] = np.nan
    elif case == "one":
        phase, values = phase[:1], values[:1]
    with pytest.raises(ValueError):
        pnoise_bench.periodic_interp(phase, values, [0.5])


# bias points

def test_cycle_samples():
    time = np.linspace(0, 10 * PERIOD, 20001)
    start = 3.2 * PERIOD
    columns = {"plus": 1 + np.sin(TWO_PI * (time - start) / PERIOD), "minus": 1 - np.sin(TWO_PI * (time - start) / PERIOD)}
    phase, sampled = pnoise_bench.cycle_samples(time, columns, start, start + PERIOD, count=16)
    assert np.allclose(phase, TWO_PI * (np.arange(16) + 0.5) / 16)
    assert np.allclose(sampled["plus"], 1 + np.sin(phase), atol=1e-5)
    assert np.allclose(sampled["minus"], 1 - np.sin(phase), atol=1e-5)
    assert sampled["plus"][3] > sampled["plus"][12]


@pytest.mark.parametrize("case", ["outside", "backwards", "length"])
def test_bad_cycle_fails(case):
    time = np.linspace(0, 10 * PERIOD, 2001)
    columns, start, stop = {"plus": np.sin(TWO_PI * time / PERIOD)}, 2 * PERIOD, 3 * PERIOD
    if case == "outside":
        stop = 11 * PERIOD
    elif case == "backwards":
        start, stop = stop, start
    elif case == "length":
        columns["plus"] = columns["plus"][:-1]
    with pytest.raises(ValueError):
        pnoise_bench.cycle_samples(time, columns, start, stop)


# opposite charges

def runs(offset=0.0):
    phase = TWO_PI * (np.arange(16) + 0.5) / 16
    artefact = 3e-4 / 1.5e-15
    shifted = np.mod(phase + offset, TWO_PI)
    plus = Isf(phase, 2e12 * np.cos(phase) + artefact, np.zeros(16), np.full(16, PERIOD))
    minus = Isf(shifted, 2e12 * np.cos(shifted) - artefact, np.zeros(16), np.full(16, PERIOD))
    return phase, plus, minus


def test_opposite_charges_cancel_the_artefact():
    phase, plus, minus = runs(offset=0.03)
    at = TWO_PI * np.arange(16) / 16
    expected = (pnoise_bench.periodic_interp(phase, 2e12 * np.cos(phase), at)
                + pnoise_bench.periodic_interp(minus.phase, 2e12 * np.cos(minus.phase), at)) / 2
    h = pnoise_bench.odd_isf(plus, minus, at)
    assert np.allclose(h, expected, rtol=0, atol=1e-6 * 2e12)
    assert np.allclose(h, 2e12 * np.cos(at), rtol=0, atol=0.03 * 2e12)
    assert np.allclose(pnoise_bench.odd_isf(minus, plus, at), h, rtol=0, atol=1e-6 * 2e12)


def test_pulses_either_side_of_the_wrap_are_close():
    _, plus, minus = runs()
    plus.phase[0], minus.phase[0] = TWO_PI - 0.004, 0.002
    assert np.all(np.isfinite(pnoise_bench.odd_isf(plus, minus, [0.0, 3.0])))


@pytest.mark.parametrize("case", ["length", "apart", "nan"])
def test_bad_opposite_runs_fail(case):
    _, plus, minus = runs()
    if case == "length":
        minus = Isf(minus.phase[:-1], minus.h[:-1], minus.dphi[:-1], minus.period[:-1])
    elif case == "apart":
        minus.phase[4] += 0.3
    elif case == "nan":
        plus.h[2] = np.nan
    with pytest.raises(ValueError):
        pnoise_bench.odd_isf(plus, minus, [0.5])


# repeated phases

def test_injection_times_repeat_each_phase():
    moments = pnoise_bench.injection_times(1e-9, PERIOD, count=16, spacing=5, repeat=2)
    assert moments.size == 32
    fraction = np.mod((moments - 1e-9) / PERIOD, 1)
    assert np.allclose(fraction[0::2], (np.arange(16) + 0.5) / 16)
    assert np.allclose(fraction[1::2], fraction[0::2])
    assert np.allclose(np.diff(moments)[0::2], 5 * PERIOD)
    assert np.allclose(pnoise_bench.injection_times(1e-9, PERIOD, repeat=1), pnoise_bench.injection_times(1e-9, PERIOD))
    with pytest.raises(ValueError):
        pnoise_bench.injection_times(1e-9, PERIOD, repeat=0)


# device noise

CASE = Path(__file__).parent / "cases" / "noise_devices.txt"


def test_device_noise_from_a_raw_file():
    axis, columns = pnoise_bench.read_noise_raw(CASE)
    assert np.allclose(axis, [1e6, 5e9])
    devices = pnoise_bench.device_noise(columns, 1)
    assert sorted(devices) == ["r.xcoil.rser", "r.xdut.xcore.xbank.rsw", "r.xdut.xcore.xpair.rleft",
                               "r.xdut.xcore.xpair.rright", "rload"]
    # the resistors are in parallel, so each one's share is its conductance over the sum (rtune is noisy=0)
    conductance = {"pair": 1 / 2 + 1 / 3, "bank": 1 / 5, "coil": 1 / 4, "rest": 1 / 10}
    blocks = {"xdut.xcore.xpair.rleft": "pair", "xdut.xcore.xpair.rright": "pair", "xdut.xcore.xbank.rsw": "bank"}
    shares = pnoise_bench.device_shares(devices, float(columns["onoise_spectrum"][1]), blocks)
    for name, value in conductance.items():
        assert shares[name] == pytest.approx(value / sum(conductance.values()), rel=1e-6)
    assert shares["header"] == 0 and shares["varactors"] == 0
    assert sum(shares.values()) == pytest.approx(1, rel=1e-9)


def test_device_totals_and_paths():
    columns = {"frequency": np.array([1e6]), "onoise_spectrum": np.array([5.0]),
               "onoise_n.xdut.xhdr.xmh.nsg13_lv_pmos": np.array([3.0]),
               "onoise_n.xdut.xhdr.xmh.nsg13_lv_pmos_flicker": np.array([2.0]),
               "onoise_n.xdut.xhdr.xmh.nsg13_lv_pmos thermal noise": np.array([1.0]),
               "onoise_n.xdut.xbuf.xbias_p.nr1_body 1/f noise": np.array([0.5]),
               "onoise_n.xdut.xbuf.xbias_p.nr1": np.array([4.0]),
               "onoise_n.xdut.xbuf.xbias_p.nr1_body": np.array([0.6])}
    devices = pnoise_bench.device_noise(columns, 0)
    assert devices == {"n.xdut.xhdr.xmh.nsg13_lv_pmos": 3.0, "n.xdut.xbuf.xbias_p.nr1": 4.0}
    shares = pnoise_bench.device_shares(devices, 5.0, {"xdut.xhdr": "header", "xdut.xbuf.xbias_p": "buffer"})
    assert shares["header"] == pytest.approx(9 / 25) and shares["buffer"] == pytest.approx(16 / 25)
    assert pnoise_bench.instance_path("n.xdut.xcore.xpair.xm1.nsg13_hv_nmos") == "xdut.xcore.xpair.xm1.nsg13_hv_nmos"
    assert pnoise_bench.instance_path("rtune") == "rtune"
    assert pnoise_bench.device_shares({"r.xdut.xcorex.r1": 1.0}, 1.0, {"xdut.xcore": "bank"})["rest"] == 1.0


@pytest.mark.parametrize("case", ["sum", "amplitudes", "empty", "total", "nan"])
def test_bad_device_shares_fail(case):
    devices, total = {"r.xcoil.r1": 3.0, "r.xdut.xhdr.r2": 4.0}, 5.0
    pnoise_bench.device_shares(devices, total, {})
    if case == "sum":
        total = 5.1
    elif case == "amplitudes":
        total = 7.0
    elif case == "empty":
        devices = {}
    elif case == "total":
        total = 0.0
    elif case == "nan":
        devices["r.xdut.xhdr.r2"] = np.nan
    with pytest.raises(ValueError):
        pnoise_bench.device_shares(devices, total, {})


@pytest.mark.parametrize("case", ["count", "values", "text", "empty"])
def test_garbled_raw_file_fails(tmp_path, case):
    lines = CASE.read_text().splitlines()
    if case == "count":
        lines = [line.replace("No. Variables: 18", "No. Variables: 19") for line in lines]
    elif case == "values":
        lines = lines[:-3]
    elif case == "text":
        lines[-2] = "\tnan"
    elif case == "empty":
        lines = []
    (tmp_path / "bad.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        pnoise_bench.read_noise_raw(tmp_path / "bad.raw")


# decks

def test_code_bits_reach_the_pins():
    lines = spice.macro(Path("/project"), "header.spice", "cells.spice", 5, 0.2)
    assert "vcd0 code0n 0 {vdd*0}" in lines
    assert "vcd1 code1n 0 {vdd*1}" in lines
    assert "vcd2 code2n 0 {vdd*0}" in lines
    assert "vtune tune_src 0 0.2" in lines
    assert "rtune tune_src vtune 1k" in lines
    assert "rtune tune_src vtune 1k noisy=0" in spice.macro(Path("/p"), "h", "c", 5, 0.2, quiet_tune=True)


def test_noise_deck_frees_the_centre_tap():
    bias = {"tank_p": np.array([1.5, 0.7]), "tank_n": np.array([0.7, 1.5]), "ct": np.array([1.08, 1.07])}
    macro = spice.macro(Path("/p"), "h", "c", 4, 0.6, quiet_tune=True)
    deck = pnoise_bench.noise_deck(macro, 4.9e9, bias, 1).splitlines()
    assert not any(line.startswith("vsense_c") for line in deck)
    assert "lbias_c bias_c ct 1e6" in deck and "alter vbias_c dc = 1.070000" in deck
    assert "vsense_p tank_p 0 dc 1.500000 ac 1" in deck and "vsense_n tank_n 0 dc 0.700000" in deck
    noise = [line for line in deck if line.startswith("noise ")]
    assert len(noise) == 9 and noise[-1].startswith("noise v(vtune)") and noise[-1].endswith(" 1")
    assert [line.split()[1] for line in noise[:4]] == ["v(pp)", "v(nn)", "v(dd)", "v(cc)"]
    assert all(line.endswith(" 1") == (position >= 4) for position, line in enumerate(noise))
    assert deck.index("alter rtune noisy = 1") > max(deck.index(line) for line in noise[:-1])
    plots = [line for line in deck if line.startswith("setplot")]
    assert plots == [f"setplot noise{2 * k + 1}" for k in range(9)]
    assert "hdd dd 0 poly(2) vsense_p vsense_n 0 0.5 -0.5" in deck
    assert "hcc cc 0 poly(2) vsense_p vsense_n 0 0.5 0.5" in deck


def test_missing_setting_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pnoise_bench.main() != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


def test_macro_holds_the_analog_part_and_its_coils():
    lines = spice.macro(Path("/p"), "h.spice", "cells.spice", 4, 0.6)
    assert ("xdut vdd 0 core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct hinco_analog"
            in lines)
    assert "xcoil tank_p tank_n ct hinco_coils" in lines
    assert '.include "cells.spice"' in lines and not any("hinco_analog.sp" in line for line in lines)


def test_decks_probe_the_tank_at_the_top_level():
    macro = spice.macro(Path("/p"), "h", "c", 4, 0.6)
    settle = pnoise_bench.settle_deck(macro, 0.6).splitlines()
    assert "wrdata settle.txt v(tank_p) v(tank_n) v(ct)" in settle
    assert ".ic v(tank_p)={0.9*vdd+0.09} v(tank_n)={0.9*vdd-0.09} v(vtune)=0.6" in settle
    corners = np.array([[0.0, 0.0], [1e-9, 0.0], [1.1e-9, 1e-3], [1.2e-9, 0.0]])
    isf = pnoise_bench.isf_deck(macro, 0.6, corners, corners, 2e-9, "isf_plus").splitlines()
    assert "iinjd tank_n tank_p pwl(" in isf
    assert "iinjp 0 tank_p pwl(" in isf and "iinjn 0 tank_n pwl(" in isf
    assert not any("xdut." in line for line in settle + isf)


def test_flat_analog_devices_fall_into_their_blocks():
    blocks = pnoise_bench.analog_blocks(netlist.split_analog(CASE.parent / "analog_flat.sp"))
    assert blocks["xdut.x0"] == "pair" and blocks["xdut.x2"] == "varactors" and blocks["xdut.x7"] == "bank"
    assert blocks["xdut.x15"] == "header" and blocks["xdut.x19"] == "kick" and blocks["xdut.x22"] == "buffer"
    # the wiring's capacitors make no noise and count with the rest
    assert blocks["xdut.c0"] == "rest" and blocks["xdut.rfloat1"] == "rest"
    devices = {"n.xdut.x1.nsg13_hv_nmos": 3.0, "n.xdut.x7.nsg13_hv_nmos": 4.0}
    shares = pnoise_bench.device_shares(devices, 5.0, blocks)
    assert shares["pair"] == pytest.approx(0.36) and shares["bank"] == pytest.approx(0.64)
    assert shares["rest"] == 0.0


def test_schematic_devices_fall_into_their_blocks(schematic):
    blocks = pnoise_bench.analog_blocks(netlist.split_analog(schematic))
    devices = {"n.xdut.xcore.xpair.xm1.nsg13_hv_nmos": 1.0, "n.xdut.xcore.xbank.xu1a.xsw.nsg13_hv_nmos": 1.0,
               "n.xdut.xcore.xvar.xv2.nsg13_hv_nmos": 1.0, "n.xdut.xhdr.xmh.nsg13_lv_pmos": 1.0,
               "n.xdut.xkick.xmd.nsg13_hv_nmos": 1.0, "r.xdut.xbuf.xbias_p.rrppd": 1.0, "r.xcoil.r1": 1.0,
               "r.rtune": 1.0}
    shares = pnoise_bench.device_shares(devices, 8 ** 0.5, blocks)
    assert all(shares[name] == pytest.approx(1 / 8) for name in pnoise_bench.SHARES + ("rest",))
