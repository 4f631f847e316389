"""The core's netlist split into its blocks, for benches that measure them one at a time."""
from pathlib import Path

GROUPS = ("pair", "varactors", "bank", "wiring")
BLOCKS = {"hinco_pair": "pair", "hinco_varactor": "varactors", "hinco_bank": "bank"}
TANK = ("tank_p", "tank_n")


def subckt(netlist, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    ports, body, inside = None, [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" or words[0].startswith("+"):
            if inside and body:
                body[-1] += " " + line.strip().lstrip("+")
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise ValueError(f"{netlist}: two subcircuits named {name}")
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line.strip())
    if ports is None:
        raise ValueError(f"{netlist}: no subcircuit {name}")
    if inside:
        raise ValueError(f"{netlist}: {name} has no .ends")
    if not body:
        raise ValueError(f"{netlist}: {name} is empty")
    return ports, body


def nets(words):
    """Nets of an element line: every word after the name that is not a value or a parameter, the model dropped."""
    kind = words[0][0].lower()
    if kind == "x":
        found = [word for word in words[1:] if "=" not in word]
        return found[:-1]
    if kind in "crl":
        return words[1:3]
    raise ValueError(f"unexpected element {words[0]}")


def group(words, ports):
    """Block of one element of the core.

    A transistor gated from a tank node with its channel between the other
    tank node and vss is the pair's, one with both channel ends on vtune a
    varactor. A capacitor between two of the core's pins is wiring. Every
    other element, whatever touches a net inside the core, goes with the
    bank, so each group stays a closed circuit between the pins.
    """
    if words[0][0] in "xX":
        parts = [word for word in words[1:] if "=" not in word]
        if parts[-1] in BLOCKS:
            return BLOCKS[parts[-1]]
        if parts[-1].startswith("sg13_hv_nmos") and len(parts) == 5:
            drain, gate, source, _ = parts[:4]
            if gate in TANK and drain == source == "vtune":
                return "varactors"
            other = TANK[1 - TANK.index(gate)] if gate in TANK else None
            if other and {drain, source} == {other, "vss"}:
                return "pair"
    if words[0][0] in "cC" and all(net in ports for net in nets(words)):
        return "wiring"
    return "bank"


def split_core(netlist, core="hinco_core"):
    """Subcircuits hinco_core_<group>, each with the core's ports, whose currents add up to the core's.

    A schematic core has no wiring group.
    """
    ports, body = subckt(netlist, core)
    missing = [port for port in ("tank_p", "tank_n", "vtune", "vss") if port not in ports]
    if missing:
        raise ValueError(f"{core} has no port {', '.join(missing)}")
    parts = {name: [] for name in GROUPS}
    for line in body:
        words = line.split()
        parts[group(words, ports)].append(line)
    for name in ("pair", "varactors", "bank"):
        if not parts[name]:
            raise ValueError(f"{core} holds no element of the {name}")
    return ports, {name: "\n".join([f".subckt {core}_{name} {' '.join(ports)}", *lines, f".ends {core}_{name}"])
                   for name, lines in parts.items() if lines}
