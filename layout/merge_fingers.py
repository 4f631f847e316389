"""Magic's extraction of a drawn block with the fingers of each transistor merged into one device.

usage: python3 layout/merge_fingers.py MAGIC_NETLIST OUT_NETLIST
"""
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)$", re.IGNORECASE)
DIFFUSION = ("ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def device(line):
    """Name, nets, model and parameters of a transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX" or len(words) < 6 or words[5] not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        name, _, text = word.partition("=")
        if not text:
            raise ValueError(f"unparsed parameter {word} in: {line}")
        parameters[name.lower()] = text
    missing = [name for name in ("w", "l", *DIFFUSION) if name not in parameters]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in: {line}")
    if "m" in parameters or value(parameters.get("ng", "1")) != 1:
        raise ValueError(f"a device of more than one finger: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(lines):
    out, groups = [], {}
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found

        # a finger with as = 0 has its diffusion computed by the kit, so it joins only its like
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters["w"],
               parameters.get("pre_layout"), value(parameters["as"]) <= 1e-50)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "parameters": parameters,
                           "fingers": 0, **dict.fromkeys(DIFFUSION, 0.0)}
            out.append(key)
        group = groups[key]
        group["fingers"] += 1

        # a finger drawn the other way round brings its source side to the group's drain
        same = drain == group["drain"]
        group["ad"] += value(parameters["ad" if same else "as"])
        group["as"] += value(parameters["as" if same else "ad"])
        group["pd"] += value(parameters["pd" if same else "ps"])
        group["ps"] += value(parameters["ps" if same else "pd"])

    # Fingers become m of the kit's device and not ng: the kit's gate resistance grows with ng, and
    # the pair's 8 fingers written as ng = 8 show five times their fingers' gate conductance at 5 GHz.
    merged = []
    for entry in out:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        parameters = dict(group["parameters"])
        parameters.update({name: f"{group[name] / group['fingers']:.6g}" for name in DIFFUSION})
        if group["fingers"] > 1:
            parameters["m"] = str(group["fingers"])
        words = [group["name"], group["drain"], entry[1], group["source"], entry[2], entry[0]]
        merged.append(" ".join(words + [f"{name}={text}" for name, text in parameters.items()]))
    return merged


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{source}: continuation lines are not expected from Magic")

    # nets are matched by name, so fingers of two subcircuits must never meet
    if sum(line.lower().startswith(".subckt") for line in lines) != 1:
        raise ValueError(f"{source}: one flat subcircuit is expected, as signoff extract writes")
    merged = merge(lines)
    before = sum(device(line) is not None for line in lines)
    after = sum(1 for line in merged if line.split()[5:6] and line.split()[5] in MOS)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(["* fingers merged by layout/merge_fingers.py", *merged]) + "\n")
    print(f"{Path(target).name}: {before} fingers in {after} transistors")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
