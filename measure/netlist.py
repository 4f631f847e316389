"""The analog part's netlist split into its blocks, for benches that measure them one at a time."""
import re
from dataclasses import dataclass
from pathlib import Path

GROUPS = ("pair", "varactors", "bank", "wiring", "header", "buffer", "kick")
REQUIRED = ("pair", "varactors", "bank", "header", "buffer", "kick")
TANK = ("tank_p", "tank_n")
# pins that only one block reaches
OWNED = {"code0": "bank", "code1": "bank", "code2": "bank", "kick": "kick", "buf_pd": "buffer", "buf_en": "buffer",
         "out_p": "buffer", "out_n": "buffer", "core_pd": "header", "ct": "header"}
PINS = ("vdd", "vss", "vtune", "tank_p", "tank_n", *OWNED)
GROUND = ("0", "gnd")
PROJECT = "hinco_"
WIRE_LOAD = "cparasitic"
COMMENT = re.compile(r"\s[$;].*$")


def statements(path):
    """The words of every line of a netlist, comments dropped and continuation lines joined."""
    found = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ValueError(f"{path}: a continuation line opens the file")
            found[-1] += line[1:].split()
            continue
        found.append(line.split())
    return found


def definitions(path):
    """Every subcircuit of a netlist by its name in lower case, as (ports, body).

    ngspice keeps the first of two subcircuits of one name and ignores the
    later one, so the same is done here.
    """
    found, current = {}, None
    for words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: subcircuit {words[1] if len(words) > 1 else ''} inside {current[0]}")
            if len(words) < 2:
                raise ValueError(f"{path}: a .subckt line without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [], any("=" in word for word in words[2:]))
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends outside a subcircuit")
            name, ports, body, parameters = current
            found.setdefault(name, (ports, body, parameters))
            current = None
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise ValueError(f"{path}: {current[0]} has no .ends")
    return found


@dataclass
class Element:
    path: tuple
    nets: list
    model: str
    rest: list

    @property
    def kind(self):
        return self.path[-1][0].lower()

    @property
    def name(self):
        """The element's own name at the top level, else its kind and its path joined."""
        return self.path[0] if len(self.path) == 1 else f"{self.kind}_{'_'.join(self.path)}"

    @property
    def capacitor(self):
        return self.kind == "c" or (self.kind == "x" and self.model.lower() == WIRE_LOAD)

    def line(self):
        return " ".join([self.name, *self.nets, *([self.model] if self.model else []), *self.rest])


def element(words, where):
    """Nets, model and the rest of one element line."""
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise ValueError(f"{where}: {' '.join(words)} names no nets or no subcircuit")
        return [net.lower() for net in positional[:-1]], positional[-1], [word for word in words[1:] if "=" in word]
    if kind in "crl":
        if len(words) < 4:
            raise ValueError(f"{where}: {' '.join(words)} has no value")
        return [net.lower() for net in words[1:3]], "", words[3:]
    raise ValueError(f"{where}: element {words[0]} is of a kind that the split does not read")


def flatten(path, top="hinco_analog"):
    """Ports and every element of a subcircuit, the project's own subcircuits in it expanded.

    An inner net of an expanded instance is named by its instances' names and
    its own, joined by underscores (xcore_xbank_gate0), as Magic names it in
    a flat extraction. Kit devices and cells stay elements.
    """
    cells = definitions(path)
    if top not in cells:
        raise ValueError(f"{path}: no subcircuit {top}")
    ports, body, _ = cells[top]
    found = []

    def expand(body, outer, prefix, within):
        for words in body:
            if words[0].startswith("."):
                raise ValueError(f"{path}: {' '.join(words)} in {within[-1]} is not read")
            nets, model, rest = element(words, f"{path}: {within[-1]}")
            nets = [outer.get(net, net if net in GROUND else "_".join([*prefix, net])) for net in nets]
            name = model.lower()
            if words[0][0].lower() == "x" and name.startswith(PROJECT):
                if name not in cells:
                    raise ValueError(f"{path}: no subcircuit {model} for {words[0]} in {within[-1]}")
                inner, inside, parameters = cells[name]
                if parameters or rest:
                    raise ValueError(f"{path}: {model} takes parameters, which the split does not expand")
                if name in within:
                    raise ValueError(f"{path}: {model} holds itself")
                if len(inner) != len(nets):
                    raise ValueError(f"{path}: {words[0]} gives {model} {len(nets)} nets for {len(inner)} ports")
                expand(inside, dict(zip(inner, nets)), [*prefix, words[0].lower()], [*within, name])
            else:
                found.append(Element((*prefix, words[0].lower()) if prefix else (words[0],), nets, model, rest))

    expand(body, {port: port for port in ports}, [], [top])
    names = [item.name.lower() for item in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"{path}: {top} holds two elements named {twice[0]}")
    return ports, found


def by_connections(item):
    """Block of an element whose nets are all pins of the analog part and reach none that one block owns.

    An hv nmos gated from one tank net with its channel between the other and
    vss is the pair's, one with both channel ends on vtune a varactor, and one
    on a tank net with its gate on vss the kick's matching off device. A cmim
    between vtune and vss decouples the varactors. Every other one goes with
    the bank.
    """
    model = item.model.lower()
    if item.kind == "x" and model.startswith("sg13_hv_nmos") and len(item.nets) == 4:
        drain, gate, source, _ = item.nets
        if gate in TANK and drain == source == "vtune":
            return "varactors"
        if gate in TANK and {drain, source} == {TANK[1 - TANK.index(gate)], "vss"}:
            return "pair"
        if gate == "vss" and "vss" in (drain, source) and {drain, source} & set(TANK):
            return "kick"
    if item.kind == "x" and model == "cap_cmim" and set(item.nets) == {"vtune", "vss"}:
        return "varactors"
    return "bank"


class _Sets:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


@dataclass
class Split:
    name: str
    ports: list
    lines: dict
    owners: dict

    def subcircuit(self, group):
        return "\n".join([f".subckt {self.name}_{group} {' '.join(self.ports)}", *self.lines[group],
                          f".ends {self.name}_{group}"])

    def text(self):
        return "\n\n".join(self.subcircuit(group) for group in GROUPS if self.lines[group]) + "\n"


def split_analog(path, top="hinco_analog"):
    """Subcircuits <top>_<group>, each with all of the analog part's ports, whose currents add up to the whole.

    Elements other than capacitors are joined into components through inner
    nets. A component that reaches a pin that one block owns (OWNED) is that
    block's, and a lone element on pins alone goes by its connections. A
    component with no pin at all, such as a floating net, goes where its
    capacitors lead. A capacitor goes with the inner nets it touches, or to
    the wiring when it joins pins only. Owners maps each element's instance
    path (xcore.xpair.xm1, or x12 in a flat netlist) to its group.
    """
    ports, elements = flatten(path, top)
    missing = [pin for pin in PINS if pin not in ports]
    if missing:
        raise ValueError(f"{path}: {top} has no port {', '.join(missing)}")
    pins = set(ports) | set(GROUND)

    def inner(item):
        return [net for net in item.nets if net not in pins]

    sets = _Sets()
    for index, item in enumerate(elements):
        if not item.capacitor:
            sets.find(("element", index))
            for net in inner(item):
                sets.join(("element", index), ("net", net))
    for item in elements:
        for net in inner(item):
            sets.find(("net", net))

    members = {}
    for index, item in enumerate(elements):
        if not item.capacitor:
            members.setdefault(sets.find(("element", index)), []).append(item)
    placed = {}
    floating = set()
    for key in {sets.find(("net", net)) for item in elements for net in inner(item)} | set(members):
        items = members.get(key, [])
        reached = {net for item in items for net in item.nets if net in ports}
        owned = sorted({OWNED[net] for net in reached if net in OWNED})
        names = ", ".join(item.name for item in items[:3])
        if len(owned) > 1:
            raise ValueError(f"{path}: {names} reach pins of the {owned[0]} and of the {owned[1]}")
        if owned:
            placed[key] = owned[0]
        elif len(items) == 1 and not inner(items[0]):
            placed[key] = by_connections(items[0])
        elif reached:
            raise ValueError(f"{path}: {names} reach only the pins {', '.join(sorted(reached))}, "
                             "which name no block")
        else:
            floating.add(key)

    # a floating component takes the block that its capacitors reach, or the wiring's where they reach pins only
    capacitors = [item for item in elements if item.capacitor]
    lumps = _Sets()
    for item in capacitors:
        keys = [sets.find(("net", net)) for net in inner(item)]
        for first, second in zip(keys, keys[1:]):
            if first in floating and second in floating:
                lumps.join(first, second)
    reached = {}
    for item in capacitors:
        keys = [sets.find(("net", net)) for net in inner(item)]
        for key in keys:
            if key in floating:
                reached.setdefault(lumps.find(key), set()).update(placed[other] for other in keys if other in placed)
    for key in floating:
        groups = sorted(reached.get(lumps.find(key), set()))
        if len(groups) > 1:
            raise ValueError(f"{path}: a floating net couples to the {groups[0]} and to the {groups[1]}")
        placed[key] = groups[0] if groups else "wiring"

    lines = {group: [] for group in GROUPS}
    owners = {}
    for index, item in enumerate(elements):
        if item.capacitor:
            nets = inner(item)
            groups = sorted({placed[sets.find(("net", net))] for net in nets})
            if len(groups) > 1:
                raise ValueError(f"{path}: {item.name} joins {nets[0]} and {nets[1]} of the {groups[0]} and the "
                                 f"{groups[1]}, which no split into blocks keeps")
            group = groups[0] if groups else "wiring"
        else:
            group = placed[sets.find(("element", index))]
        lines[group].append(item.line())
        owners[".".join(item.path).lower()] = group
    empty = [group for group in REQUIRED if not lines[group]]
    if empty:
        raise ValueError(f"{path}: {top} holds no element of the {', '.join(empty)}")
    return Split(top, ports, lines, owners)
