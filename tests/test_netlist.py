import os
import re
import shutil
from pathlib import Path

import pytest

from measure import netlist, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CASE = CASES / "analog_flat.sp"
EXTRACTED = ROOT / "build" / "pex" / "hinco_analog.spice"
PORTS = "vdd vss core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct"


def names(lines):
    return sorted(line.split()[0] for line in lines)


def edited(tmp_path, old, new, source=CASE):
    text = source.read_text()
    assert old in text
    path = tmp_path / "analog.sp"
    path.write_text(text.replace(old, new))
    return path


# flat netlists

def test_flat_elements_fall_into_their_blocks():
    split = netlist.split_analog(CASE)
    assert split.ports == PORTS.split()
    placed = {group: names(lines) for group, lines in split.lines.items()}
    assert placed["pair"] == ["X0", "X1"]
    assert placed["varactors"] == ["X2", "X3", "X4"]
    assert placed["bank"] == sorted(["C4", "C5", "C6", "C7", "Rfloat0"] + [f"X{index}" for index in range(5, 15)])
    assert placed["header"] == ["X15", "X16"]
    assert placed["kick"] == ["X17", "X18", "X19", "X20"]
    assert placed["buffer"] == ["C3"] + [f"X{index}" for index in range(21, 28)]
    assert placed["wiring"] == ["C0", "C1", "C2", "C8", "C9", "Rfloat1"]


def test_every_element_lands_once_with_its_line():
    split = netlist.split_analog(CASE)
    body = [line for line in CASE.read_text().splitlines() if line[:1].isalpha()]
    everything = [line for lines in split.lines.values() for line in lines]
    assert sorted(everything) == sorted(body)
    assert split.owners["x19"] == "kick" and split.owners["rfloat0"] == "bank" and split.owners["c3"] == "buffer"
    assert len(split.owners) == len(body)


def test_each_group_has_every_port():
    split = netlist.split_analog(CASE)
    text = split.text()
    for group in netlist.GROUPS:
        assert f".subckt hinco_analog_{group} {PORTS}\n" in text
        assert f".ends hinco_analog_{group}" in text


@pytest.mark.parametrize("line, group", [
    ("X0 vss tank_p tank_n vss sg13_hv_nmos w=5u l=0.45u", "pair"),
    ("X0 tank_n tank_p vss vss sg13_hv_nmos w=5u l=0.45u", "pair"),
    ("X0 vtune tank_n vtune vss sg13_hv_nmos w=3u l=0.45u", "varactors"),
    ("X0 vss vtune cap_cmim l=30u w=30u", "varactors"),
    ("X0 tank_n vss vss vss sg13_hv_nmos w=3u l=0.45u", "kick"),
    ("X0 vss vss tank_n vss sg13_hv_nmos w=3u l=0.45u", "kick"),
    ("X0 vss vss vss vss sg13_hv_nmos w=5u l=0.45u", "bank"),
    ("X0 tank_p tank_p vss vss sg13_hv_nmos w=5u l=0.45u", "bank"),
    ("X0 tank_p vtune cap_cmim l=3u w=3u", "bank"),
    ("X0 vss ct cap_cmim l=25u w=25u", "header"),
    ("X0 vdd code2 vss vss sg13_lv_nmos w=1u l=0.13u", "bank"),
])
def test_an_element_on_pins_alone_goes_by_its_connections(tmp_path, line, group):
    path = edited(tmp_path, "X14 vss vss vss vss sg13_hv_nmos w=5u l=0.45u m=3", line.replace("X0 ", "X99 "))
    assert netlist.split_analog(path).owners["x99"] == group


# netlists that the split refuses

@pytest.mark.parametrize("old, new, message", [
    (".ends hinco_analog", "", "no .ends"),
    ("X12 xcore_xbank_gate0 xcore_xbank_bias0 vdd vdd sg13_lv_pmos", "X12 sg13_lv_pmos", "no nets"),
    ("C0 tank_p vss 4.3e-16", "C0 tank_p vss", "no value"),
    ("C0 tank_p vss 4.3e-16", "E0 tank_p vss ct vss 1", "kind"),
    ("C0 tank_p vss 4.3e-16", ".param w=1", "not read"),
    ("C5 xcore_xbank_gate0 xcore_xbank_bias0", "C5 xcore_xbank_gate0 xbuf_gate_p", "no split"),
    ("C5 xcore_xbank_gate0 xcore_xbank_bias0", "C5 xbuf_gate_p xcore_xbank_gate0", "no split"),
    ("C7 tank_n net_5_76_82_75", "C7 xkick_pulse net_5_76_82_75", "floating"),
    ("X11 xcore_xbank_bias0 code0 vss vss", "X11 xcore_xbank_bias0 kick vss vss", "bank and of the kick"),
    ("X16 ct vss", "X16 ct xbuf_vbuf", "buffer and of the header"),
    ("X16 ct vss cap_cmim", "X16 tank_p xmid cap_cmim l=1u w=1u\nX98 xmid vss cap_cmim", "name no block"),
    ("X0 vss tank_p tank_n vss sg13_hv_nmos w=5u l=0.45u m=8\nX1 tank_p tank_n vss vss sg13_hv_nmos w=5u l=0.45u m=8",
     "", "no element of the pair"),
    ("X15 vdd core_pd ct vdd sg13_lv_pmos w=5u l=0.13u m=24\nX16 ct vss cap_cmim l=25u w=25u", "",
     "no element of the header"),
    ("tank_p tank_n\n+ ct", "tank_p tank_n", "no port ct"),
    ("X1 tank_p", "X0 tank_p", "two elements named x0"),
    (".subckt hinco_analog", ".subckt hinco_other", "no subcircuit hinco_analog"),
    ("X2 vtune tank_p vtune vss sg13_hv_nmos", "X2 vtune tank_p vtune vss hinco_gone", "no subcircuit hinco_gone"),
])
def test_a_garbled_or_incomplete_netlist_is_refused(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        netlist.split_analog(edited(tmp_path, old, new))


def test_a_continuation_line_cannot_open_the_file(tmp_path):
    path = tmp_path / "analog.sp"
    path.write_text("+ tank_p\n" + CASE.read_text())
    with pytest.raises(ValueError, match="continuation"):
        netlist.split_analog(path)


# a hierarchical netlist, the project's schematic

def test_the_schematic_is_flattened_with_the_extraction_net_names(schematic):
    ports, elements = netlist.flatten(schematic)
    assert ports == PORTS.split()
    lines = {item.name: item.line() for item in elements}
    assert lines["x_xcore_xbank_xu0_xsw"].startswith(
        "x_xcore_xbank_xu0_xsw xcore_xbank_xu0_side_p xcore_xbank_gate0 xcore_xbank_xu0_side_n vss sg13_hv_nmos")
    assert lines["x_xcore_xbank_xdg0"] == "x_xcore_xbank_xdg0 xcore_xbank_gate0 code0 vdd vss sg13g2_buf_1"
    assert lines["x_xkick_xmd"].startswith("x_xkick_xmd tank_p vss vss vss sg13_hv_nmos")
    assert lines["x_xbuf_xcouple_p"] == "x_xbuf_xcouple_p tank_p xbuf_gate_p cap_cmim w=4.4u l=4.4u"
    assert not any("$" in line for line in lines.values())


def test_the_schematic_splits_into_its_blocks(schematic):
    split = netlist.split_analog(schematic)
    assert not split.lines["wiring"]
    groups = {}
    for path, group in split.owners.items():
        groups.setdefault(group, set()).add(path.split(".")[0] if group != "pair" else path)
    assert groups["pair"] == {"xcore.xpair.xm1", "xcore.xpair.xm2"}
    assert groups["kick"] == {"xkick"} and groups["header"] == {"xhdr"} and groups["buffer"] == {"xbuf"}
    assert groups["bank"] == {"xcore"}
    assert {path for path, group in split.owners.items() if group == "varactors"} == (
        {"xcore.xvar.xv1", "xcore.xvar.xv2"} | {f"xcore.xvar.xc{index}" for index in range(1, 7)})
    assert split.owners["xcore.xbank.xu2d.xra"] == "bank" and split.owners["xkick.xmd"] == "kick"


def test_the_first_of_two_subcircuits_of_one_name_is_kept(schematic):
    path = schematic
    duplicate = ".subckt hinco_pair tank_p tank_n vss\nxm9 tank_p tank_n vss vss sg13_hv_nmos w=1u l=0.45u\n.ends\n"
    path.write_text(path.read_text() + "\n" + duplicate)
    split = netlist.split_analog(path)
    assert {path for path, group in split.owners.items() if group == "pair"} == {"xcore.xpair.xm1", "xcore.xpair.xm2"}


def test_a_hierarchy_that_cannot_be_expanded_is_refused(schematic):
    path = schematic
    text = path.read_text()
    for old, new, message in [("xpair tank_p tank_n vss hinco_pair", "xpair tank_p tank_n hinco_pair", "2 nets for 3"),
                              ("xpair tank_p tank_n vss hinco_pair", "xpair tank_p tank_n vss hinco_pair w=2u",
                               "parameters"),
                              ("xm1 tank_p tank_n vss vss sg13_hv_nmos w=40u l=0.45u ng=8",
                               "xm1 tank_p tank_n vss hinco_pair", "holds itself")]:
        assert old in text
        path.write_text(text.replace(old, new, 1))
        with pytest.raises(ValueError, match=message):
            netlist.split_analog(path)


# the extraction of the drawn analog part

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root or not shutil.which("ngspice"):
        pytest.fail("the kit in PDK_ROOT and ngspice are needed")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def extraction():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing: make pex builds it")
    return EXTRACTED


def test_every_element_of_the_extraction_lands_in_one_group():
    path = extraction()
    split = netlist.split_analog(path)
    _, elements = netlist.flatten(path)
    placed = [line.split()[0] for lines in split.lines.values() for line in lines]
    assert sorted(placed) == sorted(item.name for item in elements)
    assert len(placed) == len(set(placed))
    assert all(split.lines[group] for group in netlist.GROUPS)


def test_the_groups_together_load_the_tank_as_the_extraction_does(tmp_path):
    models = kit_models()
    split = netlist.split_analog(extraction())
    (tmp_path / "parts.spice").write_text(split.text())
    spice.spiceinit(tmp_path)
    deck = ["the analog part's groups against its extraction at 5 GHz",
            *[f".lib {models / name} {section}" for name, section in
              (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
               ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt"))],
            f".include {EXTRACTED}", ".include parts.spice",
            "vdd vdd 0 1.2", "vlo lo 0 0", "vhi hi 0 1.2", "vtune vtune 0 0.6"]
    drives = ("tank_p", "tank_n", "ct")
    pins = {"vdd": "vdd", "vss": "0", "core_pd": "lo", "buf_pd": "lo", "kick": "lo", "buf_en": "hi",
            "code0": "hi", "code1": "lo", "code2": "hi", "vtune": "vtune"}
    currents = []
    for driven in drives:
        for copy in ("whole", "parts"):
            key = f"{copy}_{driven}"
            nodes = {**pins, "out_p": f"{key}_out_p", "out_n": f"{key}_out_n"}
            for node, bias in zip(drives, (1.1, 1.1, 1.12)):
                nodes[node] = f"{key}_{node}"
                deck.append(f"v{key}_{node} {key}_{node} 0 dc {bias} ac {1 if node == driven else 0}")
                currents.append(f"v{key}_{node}")
            line = " ".join(nodes[port] for port in split.ports)
            if copy == "whole":
                deck.append(f"x{key} {line} hinco_analog")
            else:
                deck += [f"x{key}_{group} {line} hinco_analog_{group}" for group in netlist.GROUPS]
    deck += [".control", "set numdgt=12", "op", "ac lin 1 5e9 5e9",
             *[f"print real(i({name})) imag(i({name}))" for name in currents], ".endc", ".end"]
    spice.simulate(tmp_path, "groups", "\n".join(deck) + "\n", [])
    printed = dict(re.findall(r"(?m)^(\S+\(i\(\S+\)\)) = (\S+)$", (tmp_path / "groups.log").read_text()))
    assert len(printed) == 2 * len(currents)

    # the 3 x 3 admittance between tank_p, tank_n and ct, to a part in 10^6 of the driven node's own
    omega = 2e9 * 3.141592653589793 * 5
    for driven in drives:
        own = abs(float(printed[f"imag(i(vwhole_{driven}_{driven}))"]))
        assert own / omega > 50e-15
        for node in drives:
            for part in ("real", "imag"):
                whole = float(printed[f"{part}(i(vwhole_{driven}_{node}))"])
                parts = float(printed[f"{part}(i(vparts_{driven}_{node}))"])
                assert parts == pytest.approx(whole, abs=1e-6 * own)
