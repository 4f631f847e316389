import os
import re
import shutil
from pathlib import Path

import pytest

from layout import merge_fingers
from measure import spice

CASES = Path(__file__).parent / "cases"
CASE = CASES / "magic_fingers.spice"


def test_pair_fingers_of_either_way_round_become_one_device():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    pair = [line for line in merged if line.startswith("X0 ")]
    assert len(pair) == 1
    words = dict(word.split("=") for word in pair[0].split()[6:])
    assert words["m"] == "4" and words["w"] == "5u"
    assert pair[0].split()[1:5] == ["vss", "tank_p", "tank_n", "vss"]

    # drain area on the vss side: 0.95 + 1.7 + 1.7 + 0.95 um2 over four fingers
    assert float(words["ad"]) == pytest.approx(5.3e-12 / 4)
    assert float(words["as"]) == pytest.approx(3.8e-12 / 4)
    assert float(words["pd"]) == pytest.approx(32.12e-6 / 4)


def test_fingers_that_leave_their_diffusion_to_the_kit_stay_apart():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    varactors = [line for line in merged if " vtune tank_n vtune " in line]
    assert len(varactors) == 2
    computed = next(line for line in varactors if " as=0 " in line)
    assert " m=2" in computed


def test_devices_on_other_nets_and_other_lines_are_kept():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    assert sum(line.startswith(("X7 ", "X8 ")) for line in merged) == 2
    for line in ("X9 tank_p side cap_cmim l=4.9u w=4.9u", "Cw0 tank_p tank_n 1.2e-15", "Rfloat0 net_1_2_3 0 1e15",
                 ".ends fingers"):
        assert line in merged


def test_a_device_of_several_fingers_is_refused():
    with pytest.raises(ValueError, match="more than one finger"):
        merge_fingers.merge(["X0 d g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.45u m=2"])
    with pytest.raises(ValueError, match="no ad"):
        merge_fingers.merge(["X0 d g s b sg13_hv_nmos pd=1u as=1p ps=1u w=5u l=0.45u"])


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root or not shutil.which("ngspice"):
        pytest.fail("the kit in PDK_ROOT and ngspice are needed")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def test_merged_pair_simulates_as_its_fingers(tmp_path):
    models = kit_models()
    lines = CASE.read_text().splitlines()
    merged = [line.replace("fingers", "merged") for line in merge_fingers.merge(lines)]
    (tmp_path / "fingers.spice").write_text("\n".join(lines) + "\n")
    (tmp_path / "merged.spice").write_text("\n".join(merged) + "\n")
    spice.spiceinit(tmp_path)
    deck = [
        "fingers against merged devices at 5 GHz",
        f".lib {models / 'models' / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'models' / 'cornerCAP.lib'} cap_typ",
        ".include fingers.spice", ".include merged.spice",
        *[f"v{part}{kind} {part}{kind} 0 dc {bias} ac {drive}" for kind in ("a", "b")
          for part, bias, drive in (("p", 1.0, 1), ("n", 1.1, 0.5), ("t", 0.6, 0), ("g", 1.2, 0))],
        "xa pa na ta ga sa 0 fingers", "xb pb nb tb gb sb 0 merged",
        ".control", "op", "print i(vpa) i(vpb) i(vna) i(vnb)", "ac lin 1 5e9 5e9",
        *[f"print real(i(v{part}a)) imag(i(v{part}a)) real(i(v{part}b)) imag(i(v{part}b))" for part in "pnt"],
        ".endc", ".end"]
    spice.simulate(tmp_path, "check", "\n".join(deck) + "\n", [])
    log = (tmp_path / "check.log").read_text()
    printed = {}
    for name, number in re.findall(r"(?m)^(\S+) = (\S+)$", log):
        printed.setdefault(name, []).append(float(number))
    assert len(printed) >= 16, log

    # the same currents at the operating point and the same admittances at 5 GHz, to a part in 10^4
    for part in "pn":
        assert printed[f"i(v{part}b)"][0] == pytest.approx(printed[f"i(v{part}a)"][0], rel=1e-4)
    for part in "pnt":
        for kind in ("real", "imag"):
            ours, theirs = printed[f"{kind}(i(v{part}b))"][0], printed[f"{kind}(i(v{part}a))"][0]
            assert ours == pytest.approx(theirs, rel=1e-4, abs=1e-9)


def test_a_file_of_two_subcircuits_is_refused(tmp_path):
    text = CASE.read_text()
    source = tmp_path / "two.spice"
    source.write_text(text + text.replace("fingers", "others"))
    with pytest.raises(ValueError, match="one flat subcircuit"):
        merge_fingers.main(source, tmp_path / "out.spice")
