import io
from pathlib import Path

import numpy as np
import pytest

from measure import waveforms

CASES = Path(__file__).parent / "cases"
TRAN = "time v(p) v(n)\n0 0 0\n1e-12 0.1 -0.1\n2e-12 0.2 -0.2\n"


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_ac_columns_are_complex():
    data = waveforms.read_waveforms(CASES / "rlc_ac.txt")
    assert data.scale == "frequency"
    assert set(data) == {"frequency", "v(a)"}
    impedance = data["a"]
    assert np.iscomplexobj(impedance) and impedance.size == 41
    at_peak = impedance[np.argmin(np.abs(data["frequency"] - 5e9))]
    assert at_peak.real == pytest.approx(830, rel=1e-3)
    assert abs(at_peak.imag) < 1


def test_transient_with_uneven_steps():
    data = waveforms.read_waveforms(CASES / "sine_tran.txt", required=("p", "n"))
    steps = np.diff(data["time"])
    assert steps.max() > 10 * steps.min()
    assert not np.iscomplexobj(data["p"])
    differential = waveforms.signal_of(data, "p", "n")
    assert differential.max() == pytest.approx(1.2, rel=1e-3)
    assert np.array_equal(waveforms.signal_of(data, "p", "0"), data["v(p)"])


def test_equal_neighbouring_times_are_kept(tmp_path):
    data = waveforms.read_waveforms(write(tmp_path, TRAN + "2e-12 0.25 -0.25\n3e-12 0.3 -0.3\n"))
    assert data["time"].size == 5


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveforms.read_waveforms(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = write(tmp_path, TRAN)
    with pytest.raises(KeyError):
        waveforms.read_waveforms(path, required=("tank_p",))
    with pytest.raises(KeyError):
        waveforms.read_waveforms(path)["tank_p"]


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    "time v(p)\n",
    "time v(p)\n0 1\n",
    "time v(p)\n0 1\n1e-12 abc\n",
    "time v(p)\n0 1\n1e-12 nan\n",
    "time v(p)\n0 1\n1e-12 inf\n",
    "time v(p)\n0 1\n2e-12 2\n1e-12 3\n",
    "time v(p)\n1e-12 1\n1e-12 2\n",
    "time v(p)\n0 1\n1e-12 2 3\n",
    "0 1\n1e-12 2\n2e-12 3\n",
    "time v(p) time v(n)\n0 1 0 2\n1e-12 2 1e-12 3\n",
    "time v(p) v(n) v(p)\n0 1 2 3\n1e-12 2 3 4\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(ValueError):
        waveforms.read_waveforms(write(tmp_path, text))


def test_too_few_rows_for_the_caller(tmp_path):
    with pytest.raises(ValueError):
        waveforms.read_waveforms(write(tmp_path, TRAN), min_rows=4)


def test_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveforms.run_path("wake.txt") == tmp_path / "wake.txt"
    assert waveforms.run_path("/abs/wake.txt") == Path("/abs/wake.txt")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert waveforms.run_path("wake.txt") == Path("wake.txt")


def test_table_round_trip(tmp_path):
    stream = io.StringIO()
    waveforms.write_table(stream, {"index": [0, 1, 2], "h": [1e12, -2.5e12, 3e11]})
    data = waveforms.read_waveforms(write(tmp_path, stream.getvalue()))
    assert np.allclose(data["h"], [1e12, -2.5e12, 3e11], rtol=1e-9)
