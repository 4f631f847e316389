"""The behavioural model's parameters from block runs, and the model against the transistors.

Each block's large-signal admittance is the fundamental of its current with
the tank's differential voltage held to a sine of the oscillation's
amplitude. The blocks sit in a whole tank (coils, and the analog part split
into its pair, varactors, bank, wiring, buffer, kick and header), each behind
its own ammeters, and a floating source sets the differential voltage while
the coils and header leave the common mode free. The common-mode swing at
twice the frequency that the implicit common-mode resonance brings moves the
pair's charge by about 3% of the tank's capacitance, so a drive of both tank
nodes by ideal sines would miss it. That swing depends on where the
common-mode resonance sits against twice the frequency, so every condition is
driven at its own frequency, which a preview run at DRIVE gives, and the pair
is taken against the code and the tune voltage. The coils are read from an AC
run and the kick's seed from one pulse into a held tank. The same bench then runs the
whole analog macro at every code, tune 0.6 V, and at codes 0 and 7 at the
tune ends, and compares the frequencies.
"""
import json
import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

from measure import netlist, waveforms
from measure.oscillation import MID_POINT, TUNE_ENDS, settled_figures, tuning_figures
from measure.spice import BenchError, command_main, control, number, setting, simulate, simulate_all, spiceinit
from model import hinco

# the preview's drive, and its amplitude over vdd
DRIVE = 5e9
PRESET = 1.75
PERIODS = 6
FOURIER = 2
# up to 2.6 vdd, so that a tank of higher Q than the design's still settles inside the grid
AMPLITUDES = (0.05, 0.5, 1.0, 1.4, 1.7, 2.0, 2.3, 2.6)
# the supply runs serve pushing alone, at the settled amplitude
UPPER = 3
BASE = (4, 0.6)
SUPPLY_STEP = 0.05
BLOCKS = ("pair", "varactors", "bank", "wiring", "buffer", "kick", "header")
CODE_POINTS = tuple((code, 0.6) for code in range(8)) + ((0, 0.2), (0, 1.0), (7, 0.2), (7, 1.0))
TUNES = (0.2, 0.4, 0.6, 0.8, 1.0)
RECORD_TUNES = tuple(np.round(np.arange(0.2, 1.001, 0.1), 3))
SETTLE = 12e-9
# Every Newton step of a circuit waits for its slowest instance, and ngspice's cost grows faster than the
# circuit, so one instance a deck runs a group in about 60% of the time that one deck of them all takes.
CHUNK = 1
# The block runs and the macro runs are independent decks, run a few at a time: a planted fault reruns this
# bench alone at three corners, with most cores idle.
JOBS = 4
MACRO_DECKS = 4
WINDOW = 4e-9


def _note(text):
    print(f"model: {text}", file=sys.stderr)


def fundamental(time, current, amplitude, frequency, cycles=FOURIER):
    """Conductance and capacitance from the current under v = amplitude sin(w t), over the last whole cycles.

    G is the in-phase part of the fundamental over the amplitude, C the
    quadrature part over w times the amplitude. Also returns the mean current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 4 or np.any(np.diff(time) <= 0):
        raise ValueError("time and current must be one-dimensional, of one length and in rising time")
    if not (amplitude > 0 and frequency > 0 and cycles >= 1):
        raise ValueError("the amplitude, frequency and cycle count must be positive")
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start < time[0] - 1e-15:
        raise ValueError(f"the run holds fewer than {cycles} cycles")
    grid = np.linspace(start, time[-1], 200 * cycles + 1)
    sampled = np.interp(grid, time, current)
    omega = hinco.TWO_PI * frequency
    span = grid[-1] - grid[0]
    in_phase = 2 / span * np.trapezoid(sampled * np.sin(omega * grid), grid)
    quadrature = 2 / span * np.trapezoid(sampled * np.cos(omega * grid), grid)
    mean = np.trapezoid(sampled, grid) / span
    return in_phase / amplitude, quadrature / (omega * amplitude), mean


def tank_instance(key, code, tune, supply, split, source, about):
    """One whole tank, its differential voltage set by a source, each block behind two ammeters v<key>_<block>_p and _n.

    The header's block sits between the supply and the tank's centre tap.
    """
    nodes = {"vdd": supply, "vss": "0", "core_pd": "lo", "buf_pd": "lo", "kick": "lo", "buf_en": supply,
             "vtune": f"{key}_tune", "out_p": f"{key}_out_p", "out_n": f"{key}_out_n", "ct": f"{key}_ct"}
    nodes.update({f"code{bit}": "hi" if (code >> bit) & 1 else "lo" for bit in range(3)})
    unknown = [port for port in split.ports if port not in nodes and port not in ("tank_p", "tank_n")]
    if unknown:
        raise BenchError(f"{split.name} has a port {', '.join(unknown)} that the tank does not drive")
    lines = [f"* tank {key}: code {code}, tune {tune:g} V, {about}",
             f"v{key}_tune {key}_tune 0 {tune:.6f}",
             f"x{key}_coil {key}_p {key}_n {key}_ct hinco_coils",
             f"v{key}_dm {key}_p {key}_n {source}"]
    for block in BLOCKS:
        lines += [f"v{key}_{block}_p {key}_p {key}_{block}_p 0", f"v{key}_{block}_n {key}_n {key}_{block}_n 0"]
    for block in BLOCKS:
        # a schematic has no wiring, whose ammeters then read nothing
        if not split.lines[block]:
            continue
        pins = {**nodes, "tank_p": f"{key}_{block}_p", "tank_n": f"{key}_{block}_n"}
        lines.append(f"x{key}_{block} {' '.join(pins[port] for port in split.ports)} {split.name}_{block}")
    return lines


def tank_setup(root, folder, header, cells):
    """The decks' includes, with the analog part split into its blocks in analog_parts.spice, and the split."""
    split = netlist.split_analog(cells)
    (folder / "analog_parts.spice").write_text(split.text())
    includes = [f'.include "{header}"', f'.include "{cells}"', f'.include "{folder / "analog_parts.spice"}"',
                f'.include "{root / "benches" / "loads" / "hinco_tspc_div2.sp"}"']
    return includes, split


def tank_deck(title, includes, instances, supplies, stop, product):
    lines = [f"hinco model: {title}", *includes, "", "vlow lo 0 0"]
    lines += [f"vsupply_{name} {name} 0 {value:.6f}" for name, value in supplies.items()]
    sources = []
    for key, instance in instances:
        lines += instance
        sources += [f"v{key}_dm"] + [f"v{key}_{block}_{side}" for block in BLOCKS for side in ("p", "n")]
    vectors = " ".join(f"i({source})" for source in sources)
    centres = " ".join(f"v({key}_ct)" for key, _ in instances)
    commands = [f"save {vectors} {centres}", f"tran 2p {number(stop)} 0 2p", f"wrdata {product} {vectors} {centres}"]
    return "\n".join(lines + control(commands))


def tank_names(key):
    return [f"i(v{key}_{block}_{side})" for block in BLOCKS for side in ("p", "n")] + [f"v({key}_ct)"]


def tank_figures(data, key, amplitude, frequency=DRIVE):
    """Each block's conductance, capacitance and mean current, and the tank's mean voltage, from one instance."""
    missing = [name for name in tank_names(key) if not data.has(name)]
    if missing:
        raise KeyError(f"{data.path}: no column {', '.join(missing)}")
    time = data[data.scale]
    found = {}
    for block in BLOCKS:
        # an ammeter's current runs from the tank node into the block
        into_p, into_n = data[f"i(v{key}_{block}_p)"], data[f"i(v{key}_{block}_n)"]
        conductance, capacitance, _ = fundamental(time, (into_p - into_n) / 2, amplitude, frequency)
        _, _, drawn = fundamental(time, into_p + into_n, amplitude, frequency)
        found[block] = (conductance, capacitance, drawn)
    _, _, centre = fundamental(time, data[f"v({key}_ct)"], amplitude, frequency)
    return found, centre


def read_tank(path, key, amplitude, frequency=DRIVE):
    return tank_figures(waveforms.read_waveforms(path, required=tuple(tank_names(key))), key, amplitude, frequency)


def coil_deck(includes):
    lines = ["hinco model: coils' differential admittance, centre tap held", *includes, "",
             "xcoil lp ln 0 hinco_coils", "vcoil lp ln dc 0 ac 1"]
    lines += control(["ac lin 61 3e9 7e9", "wrdata coil.txt i(vcoil)"])
    return "\n".join(lines)


def kick_deck(includes, centre, split):
    """The analog part's kick block firing into its tank node held at the centre voltage, the other side held too."""
    nodes = {port: "lo" for port in split.ports}
    nodes.update({"vdd": "vdd", "vss": "0", "kick": "fire", "tank_n": "tank", "tank_p": "other", "ct": "other",
                  "buf_en": "vdd"})
    lines = ["hinco model: the kick's pulse into a tank held at its centre voltage", *includes, "",
             "vsupply vdd 0 {vdd}", "vlow lo 0 0",
             f"vtank tank 0 {centre:.6f}", f"vother other 0 {centre:.6f}",
             "vfire_n fire_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)",
             "xfire fire fire_n vdd 0 sg13g2_inv_1",
             f"xkick {' '.join(nodes[port] for port in split.ports)} {split.name}_kick"]
    lines += control(["tran 1p 4n 0 1p", "wrdata kick.txt v(fire) i(vtank)"])
    return "\n".join(lines)


def oscillator_deck(includes, points):
    lines = ["hinco model: the analog macro at each point, kicked from the awake operating point", *includes, "",
             ".param c0=0 c1=0 c2=0 vt=0.6",
             "vdd vdd 0 {vdd}", "vload vload 0 {vdd}", "vpdn pdn 0 {vdd}", "vbe bein 0 0",
             "vcd0 code0n 0 {vdd*(1-c0)}", "vcd1 code1n 0 {vdd*(1-c1)}", "vcd2 code2n 0 {vdd*(1-c2)}",
             "xipd core_pd pdn vdd 0 sg13g2_inv_1", "xibp buf_pd pdn vdd 0 sg13g2_inv_1",
             "xibe buf_en bein vdd 0 sg13g2_inv_1",
             "vki kick_in 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)", "xik kick kick_in vdd 0 sg13g2_inv_1",
             "xic0 code0 code0n vdd 0 sg13g2_inv_1", "xic1 code1 code1n vdd 0 sg13g2_inv_1",
             "xic2 code2 code2n vdd 0 sg13g2_inv_1",
             "vtune tune_src 0 {vt}", "rtune tune_src vtune 1k",
             "xdut vdd 0 core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct hinco_analog",
             "xcoil tank_p tank_n ct hinco_coils",
             "xldp out_p div_p vload 0 hinco_tspc_div2", "xldn out_n div_n vload 0 hinco_tspc_div2"]
    commands = ["save tank_p tank_n"]
    for code, tune in points:
        commands += [f"alterparam c{bit}={(code >> bit) & 1}" for bit in range(3)]
        commands += [f"alterparam vt={tune:g}", "reset", f"tran 2p {number(SETTLE)} {number(SETTLE - WINDOW - 1e-9)}",
                     f"wrdata osc_{code}_{tune:g}.txt v(tank_p) v(tank_n)"]
    return "\n".join(lines + control(commands))


def coil_from(path):
    data = waveforms.read_waveforms(path, required=("i(vcoil)",))
    frequency = data[data.scale].real if np.iscomplexobj(data[data.scale]) else data[data.scale]
    admittance = -data["i(vcoil)"]
    if not np.iscomplexobj(admittance):
        raise BenchError(f"{path} holds no complex admittance")
    omega = hinco.TWO_PI * frequency
    return hinco.Coil(frequency, -1 / (omega * admittance.imag), admittance.real)


def kick_from(path, vdd):
    data = waveforms.read_waveforms(path, required=("v(fire)", "i(vtank)"))
    time = data[data.scale]
    fire = data["v(fire)"]
    rising = np.nonzero((fire[:-1] < vdd / 2) & (fire[1:] >= vdd / 2))[0]
    if rising.size != 1:
        raise BenchError(f"{path}: the kick pin rises {rising.size} times, not once")
    k = rising[0]
    edge = time[k] + (vdd / 2 - fire[k]) / (fire[k + 1] - fire[k]) * (time[k + 1] - time[k])
    # the held node's source delivers what the kick pulls out of the tank, which ngspice gives as a negative
    # current of the source; the opposite displacement current at the gate's edges is left out
    pulled = -data["i(vtank)"]
    after = time > edge
    charge = np.trapezoid(np.clip(pulled[after], 0, None), time[after])
    if not charge > 0:
        raise BenchError(f"{path}: the kick pulls no charge from the tank")
    centroid = np.trapezoid(np.clip(pulled[after], 0, None) * time[after], time[after]) / charge
    tail = time > time[-1] - 0.5e-9
    if np.max(np.abs(pulled[tail])) > 0.01 * np.max(np.abs(pulled)):
        raise BenchError(f"{path}: the kick still pulls current at the end of the run")
    return hinco.Kick(charge, centroid - edge)


def groups():
    """The tank conditions (code, tune, supply name) of each deck."""
    return {"base": [(BASE[0], BASE[1], "vdd")],
            "codes": [(code, BASE[1], "vdd") for code in (0, 1, 2, 7)],
            "tunes": [(BASE[0], tune, "vdd") for tune in TUNES if tune != BASE[1]],
            "supply": [(BASE[0], BASE[1], "vdd_low"), (BASE[0], BASE[1], "vdd_high")]}


def conditions(vdd, drives):
    """Every tank instance, (key, code, tune, amplitude, supply name, drive frequency), grouped into decks."""
    amplitudes = [vdd * ratio for ratio in AMPLITUDES]
    found = {}
    for name, points in groups().items():
        steps = list(enumerate(amplitudes))[UPPER:] if name == "supply" else list(enumerate(amplitudes))
        found[name] = [(f"t{name[0]}{index}_{step}", code, tune, amplitude, supply, drives[(code, tune, supply)])
                       for index, (code, tune, supply) in enumerate(points) for step, amplitude in steps]
    return found


def preview(vdd):
    """One instance of every condition at a preset amplitude, driven at DRIVE."""
    points = [point for group in groups().values() for point in group]
    return [(f"p{index}", code, tune, PRESET * vdd, supply, DRIVE) for index, (code, tune, supply) in enumerate(points)]


def decks(name, points):
    """A group's instances in decks of CHUNK: [(deck name, instances)]."""
    return [(f"tanks_{name}_{start // CHUNK}", points[start:start + CHUNK]) for start in range(0, len(points), CHUNK)]


def tank_readings(folder, name, points):
    """(instance, its blocks, its centre voltage) for every instance of a group, each deck's file read once."""
    for deck, chunk in decks(name, points):
        data = waveforms.read_waveforms(folder / f"{deck}.txt")
        for point in chunk:
            key, _, _, amplitude, _, frequency = point
            yield (point, *tank_figures(data, key, amplitude, frequency))


def drive_frequencies(folder, vdd, coil):
    """Each condition's oscillation frequency as the preview's capacitance gives it, the drive of its own runs.

    The pair's charge follows the common-mode swing at twice the drive, which
    the implicit common-mode resonance sets, so each condition is driven near
    its own frequency rather than at one frequency for all.
    """
    found = {}
    for (_, code, tune, _, supply, frequency), blocks, _ in tank_readings(folder, "preview", preview(vdd)):
        found[(code, tune, supply)] = hinco.resonance(coil, sum(value[1] for value in blocks.values()), frequency)
    return found


def supplies(vdd):
    return {"vdd": vdd, "vdd_low": vdd - SUPPLY_STEP, "vdd_high": vdd + SUPPLY_STEP, "hi": vdd}


def _tanks(includes, vdd, split, name, points):
    """The decks of one group of tank instances: [(deck name, deck, products)]."""
    # one stop time for the whole group, so that its decks hold the same periods as one deck would
    stop = PERIODS / min(point[-1] for point in points)
    runs = []
    for deck, chunk in decks(name, points):
        instances = [(key, tank_instance(key, code, tune, supply, split,
                                         f"dc 0 sin(0 {amplitude:.6f} {number(frequency)})", f"{amplitude:.4f} V peak"))
                     for key, code, tune, amplitude, supply, frequency in chunk]
        title = f"blocks in a tank with its differential voltage forced, {name}"
        runs.append((deck, tank_deck(title, includes, instances, supplies(vdd), stop, f"{deck}.txt"), [f"{deck}.txt"]))
    return runs


def simulate_blocks(folder, includes, vdd, split):
    simulate(folder, "coil", coil_deck(includes), ["coil.txt"])
    simulate_all(folder, _tanks(includes, vdd, split, "preview", preview(vdd)), JOBS)
    drives = drive_frequencies(folder, vdd, coil_from(folder / "coil.txt"))
    runs = [("kick", kick_deck(includes, vdd - 0.1, split), ["kick.txt"])]
    for name, points in conditions(vdd, drives).items():
        runs += _tanks(includes, vdd, split, name, points)
    simulate_all(folder, runs, JOBS)


def _curve(rows, block, with_current=False):
    rows = sorted(rows, key=lambda row: row[0])
    values = np.array([row[1][block] for row in rows])
    return hinco.Curve([row[0] for row in rows], values[:, 0], values[:, 1], values[:, 2] if with_current else None)


def readings(folder, vdd):
    """The coil, the kick, and every tank instance's figures by (code, tune, supply, amplitude), each file read once."""
    coil = coil_from(folder / "coil.txt")
    read = {}
    for name, points in conditions(vdd, drive_frequencies(folder, vdd, coil)).items():
        for (_, code, tune, amplitude, level, _), blocks, centre in tank_readings(folder, name, points):
            read[(code, tune, level, round(amplitude, 9))] = (amplitude, blocks, centre)
    return coil, kick_from(folder / "kick.txt", vdd), read


def ledger_from(folder, vdd, supply="vdd", read_once=None):
    """The model's ledger at one supply from the runs' files in the folder, or from their readings."""
    coil, kick, read = read_once or readings(folder, vdd)

    def rows(code, tune, level):
        return [(amplitude, blocks, centre) for (c, t, s, _), (amplitude, blocks, centre) in read.items()
                if c == code and t == tune and s == level]

    base = rows(*BASE, supply)
    if not base:
        raise BenchError(f"no tank runs at {supply}")
    base_pair = _curve(base, "pair", with_current=True)
    axis = base_pair.amplitude

    def sampled(curve):
        values = np.array([curve.at(amplitude)[:2] for amplitude in axis])
        return values[:, 0], values[:, 1]

    def surface(block, points):
        """The block over a code or tune axis, moved by what the supply does to it at the base point.

        Away from the nominal supply only code 4 at the base tune was run, and
        the other codes and tunes move with it.
        """
        here_g, here_c = sampled(_curve(base, block))
        nominal_g, nominal_c = sampled(_curve(rows(*BASE, "vdd"), block))
        found = [sampled(_curve(rows(code, tune, "vdd"), block)) for code, tune in points]
        return ([g + here_g - nominal_g for g, _ in found], [c + here_c - nominal_c for _, c in found])

    code_points = [(code, BASE[1]) for code in sorted({point[0] for point in groups()["codes"]} | {BASE[0]})]
    tune_points = [(BASE[0], tune) for tune in TUNES]
    pair = hinco.Pair(base_pair, hinco.Surface([code for code, _ in code_points], axis, *surface("pair", code_points)),
                      hinco.Surface(TUNES, axis, *surface("pair", tune_points)))
    varactors = hinco.Surface(TUNES, axis, *surface("varactors", tune_points))

    # the bank from its units, each on minus every unit off
    off_g, off_c = sampled(_curve(rows(0, BASE[1], "vdd"), "bank"))
    units = []
    for code in (1, 2, 4):
        on_g, on_c = sampled(_curve(base if code == BASE[0] else rows(code, BASE[1], "vdd"), "bank"))
        units.append(hinco.Curve(axis, on_g - off_g, on_c - off_c))
    fixed = {block: _curve(base, block) for block in ("buffer", "kick", "wiring", "header")}
    centre = np.array([row[2] for row in sorted(base, key=lambda row: row[0])])
    return hinco.Ledger(vdd=supplies(vdd)[supply], coil=coil, pair=pair, varactors=varactors,
                        bank=hinco.Curve(axis, off_g, off_c), units=units, fixed=fixed, centre=centre, kick=kick)


def records(ledger):
    return {"tune": list(RECORD_TUNES),
            "frequency": {str(code): [hinco.operating_point(ledger, code, tune).frequency for tune in RECORD_TUNES]
                          for code in range(8)}}


def transistor_runs(folder, includes):
    runs = []
    for index in range(MACRO_DECKS):
        points = CODE_POINTS[index::MACRO_DECKS]
        runs.append((f"oscillator_{index}", oscillator_deck(includes, points),
                     [f"osc_{code}_{tune:g}.txt" for code, tune in points]))
    simulate_all(folder, runs, JOBS)
    measured = {}
    for code, tune in CODE_POINTS:
        data = waveforms.read_waveforms(folder / f"osc_{code}_{tune:g}.txt", required=("v(tank_p)", "v(tank_n)"))
        frequency, swing = settled_figures(data[data.scale], data["v(tank_p)"] - data["v(tank_n)"], WINDOW)
        if not swing > 0.1:
            raise BenchError(f"the macro barely oscillates at code {code}, tune {tune:g} V ({swing:.3g} Vpp)")
        measured[(code, tune)] = (frequency, swing)
    return measured


def errors(ledger, measured):
    """Model against transistors at every point, in percent of the transistors' figure: {(code, tune): (df, dswing)}.

    The model's swing is twice its fundamental amplitude, the transistors' the
    peak-to-peak of the differential voltage.
    """
    found = {}
    for (code, tune), (frequency, swing) in measured.items():
        point = hinco.operating_point(ledger, code, tune)
        found[(code, tune)] = (100 * (point.frequency / frequency - 1), 100 * (2 * point.amplitude / swing - 1), point)
    return found


def run():
    root = Path.cwd()
    folder = Path(setting("SIGNOFF_DIR"))
    header, cells = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    vdd = float(setting("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    started = clock.monotonic()

    # blocks in the tank
    includes, split = tank_setup(root, folder, header, cells)
    simulate_blocks(folder, includes, vdd, split)
    read_once = readings(folder, vdd)
    ledger = ledger_from(folder, vdd, read_once=read_once)
    below, above = (ledger_from(folder, vdd, supply, read_once) for supply in ("vdd_low", "vdd_high"))
    blocks_done = clock.monotonic()

    # the model's own figures
    band = {}
    for code in range(8):
        for tune in TUNE_ENDS:
            point = hinco.operating_point(ledger, code, tune)
            band[(code, tune)] = (point.frequency, 2 * point.amplitude)
    mid = hinco.operating_point(ledger, *MID_POINT)
    band[MID_POINT] = (mid.frequency, 2 * mid.amplitude)
    band = tuning_figures(band)
    push = hinco.pushing(below, above)
    wakes = {(code, tune): hinco.wake_time(ledger, code, tune) for code in (0, 7) for tune in (0.2, 1.0)}
    slowest = max(wakes, key=wakes.get)

    # against the transistors
    measured = transistor_runs(folder, includes)
    compared = errors(ledger, measured)
    worst = max(compared, key=lambda point: abs(compared[point][0]))
    worst_swing = max(compared, key=lambda point: abs(compared[point][1]))

    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
        "mid": {"frequency": mid.frequency, "amplitude": mid.amplitude, "centre": mid.centre, "current": mid.current,
                "inductance": mid.inductance, "capacitance": mid.capacitance,
                "parts": {name: {"conductance": g, "capacitance": c} for name, (g, c) in mid.parts.items()}},
        "pushing_hz_per_v": push,
        "kick": {"charge": ledger.kick.charge, "delay": ledger.kick.delay},
        "wake": [{"code": code, "tune": tune, "seconds": value} for (code, tune), value in sorted(wakes.items())],
        "compared": [{"code": code, "tune": tune, "model_hz": point.frequency, "transistor_hz": measured[(code, tune)][0],
                      "model_swing": 2 * point.amplitude, "transistor_swing": measured[(code, tune)][1]}
                     for (code, tune), (_, _, point) in sorted(compared.items())],
        "records": records(ledger),
    }
    (folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    ledger_text = ", ".join(f"{name} {c * 1e15:.1f} fF" for name, (_, c) in mid.parts.items())
    _note(f"code 4, tune 0.6 V: f {mid.frequency / 1e6:.1f} MHz, {2 * mid.amplitude:.2f} Vpp, centre {mid.centre:.3f} V, "
          f"pair current {mid.current * 1e3:.2f} mA, L_dm {mid.inductance * 1e9:.3f} nH, C {mid.capacitance * 1e15:.1f} fF "
          f"({ledger_text}); kick {ledger.kick.charge * 1e15:.1f} fC at {ledger.kick.delay * 1e9:.2f} ns")
    for (code, tune), (error, swing_error, point) in sorted(compared.items()):
        _note(f"code {code} tune {tune:g} V: model {point.frequency / 1e6:.1f} MHz {2 * point.amplitude:.2f} Vpp, "
              f"transistors {measured[(code, tune)][0] / 1e6:.1f} MHz {measured[(code, tune)][1]:.2f} Vpp, "
              f"error {error:+.2f}% in f, {swing_error:+.1f}% in swing")
    _note(f"block runs {blocks_done - started:.0f} s, all {clock.monotonic() - started:.0f} s, "
          f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s")
    figures = {
        "freq_error_pct": abs(compared[worst][0]),
        "freq_error_code": worst[0],
        "freq_error_tune_v": worst[1],
        "swing_error_pct": abs(compared[worst_swing][1]),
        "f_low_mhz": band["f_low_mhz"],
        "f_high_mhz": band["f_high_mhz"],
        "overlap_mhz": band["overlap_mhz"],
        "swing_min_vpp": band["swing_min_vpp"],
        "f_mid_mhz": band["f_mid_mhz"],
        "kpush_mhz_per_v": push / 1e6,
        "t_wake_ns": wakes[slowest] * 1e9,
    }
    if not all(np.isfinite(list(figures.values()))):
        raise BenchError("a figure is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    return command_main(run, "model", (hinco.ModelError,))


if __name__ == "__main__":
    sys.exit(main())
