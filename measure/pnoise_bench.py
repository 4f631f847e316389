"""Phase noise of the HINCO tank at 1 MHz offset, an estimate.

ngspice has no periodic noise analysis and its devices are silent in
transient. The figure therefore weights the device noise that .noise gives
at bias points along one settled cycle by impulse sensitivity functions
(ISFs) measured with small charge injections, a differential one and a
common-mode one, and it holds only as far as that linear time-varying
picture does. The centre tap keeps its bias through a noiseless inductor in
the noise runs, so the header and its decoupling set its small-signal
behaviour. The tune pin's source noise belongs to the loop that drives it
and is printed apart.
"""

import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

from measure import waveforms
from measure.netlist import split_analog
from measure.spice import BenchError, command_main, code_setting, control, macro, number, setting, simulate, spiceinit
from measure.oscillation import cycle_swing, rising_crossings
from measure.phase_noise import (BOLTZMANN, TWO_PI, Isf, coil_dbc, cross_spectra, cycle_average, dbc, flicker_terms,
                               isf_from_injections, white_terms)

POINTS = 16
# the phase after a common-mode injection still moves for a few cycles while the amplitude and the
# centre tap recover, so the fit starts four cycles after it. The spare cycle keeps the windows apart
# when drift puts a pulse on a crossing, which then counts as one after the pulse.
SPACING = 7
GAP = 4
FIT = 2
WIDTH = 8e-12
STEP = 6e-3
COMMON_STEP = 3
SETTLE = 6e-9
OFFSET = 1e6
TUNE_STEP = 0.1
CURRENTS = ("pp", "nn", "dd", "cc")
SHARES = ("pair", "coil", "bank", "varactors", "buffer", "kick", "header")
COIL = "xcoil"


def injection_times(crossing, period, count=POINTS, spacing=SPACING, repeat=1):
    """Moments of count injections spacing cycles apart, after a rising crossing.

    Injection k lands (k + 1/2) / count of a cycle after its crossing, so one
    run steps once around the cycle, in the middle of each bias interval.
    With repeat above 1 every phase is hit that many times in a row, each
    spacing cycles after the one before.
    """
    if not (np.isfinite(crossing) and np.isfinite(period) and period > 0):
        raise ValueError("the crossing and the period must be finite, the period positive")
    if count < 1 or spacing < 1 or repeat < 1:
        raise ValueError("needs one injection or more, at least one cycle apart")
    j = np.arange(count * repeat)
    return crossing + period * (spacing * j + (j // repeat + 0.5) / count)


def triangle_pwl(moments, charge, width):
    """Time and current corners of triangular pulses centred on the moments, each of the charge."""
    moments = np.asarray(moments, dtype=float)
    if moments.ndim != 1 or moments.size == 0 or not np.all(np.isfinite(moments)):
        raise ValueError("no pulse moments, or moments that are not finite")
    if not (np.isfinite(charge) and charge != 0):
        raise ValueError("the charge must be finite and non-zero")
    if not width > 0:
        raise ValueError("the pulse width must be positive")
    if moments[0] - width / 2 <= 0:
        raise ValueError("the first pulse starts at or before time 0")
    if np.any(np.diff(moments) <= width):
        raise ValueError("the pulses overlap or are not in order")
    peak = 2 * charge / width
    corners = [(0.0, 0.0)]
    for moment in moments:
        corners += [(moment - width / 2, 0.0), (moment, peak), (moment + width / 2, 0.0)]
    return np.array(corners)


def periodic_interp(phase, values, at):
    """Values at the phases in at, interpolated linearly around the cycle."""
    phase = np.mod(np.asarray(phase, dtype=float), TWO_PI)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 2:
        raise ValueError("needs two or more phases and values, one-dimensional and of one length")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values)) and np.all(np.isfinite(at))):
        raise ValueError("a phase or a value is NaN or infinite")
    ordered = np.sort(phase)
    if np.any(np.diff(np.append(ordered, ordered[0] + TWO_PI)) < 1e-9):
        raise ValueError("two phases coincide")
    return np.interp(np.mod(np.asarray(at, dtype=float), TWO_PI), phase, values, period=TWO_PI)


def cycle_samples(time, columns, start, stop, count=POINTS):
    """Every column at count equally spaced phases of one cycle, (k + 1/2) / count of it in.

    Returns the phases and the sampled columns.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be one-dimensional and not decreasing")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the cycle does not lie within the run")
    fraction = (np.arange(count) + 0.5) / count
    instants = start + (stop - start) * fraction
    sampled = {}
    for name, values in columns.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise ValueError(f"column {name} does not match the time axis")
        sampled[name] = np.interp(instants, time, values)
    return TWO_PI * fraction, sampled


def odd_isf(plus, minus, at, tolerance=0.2):
    """h at the phases in at, from two injection runs of opposite charge.

    The pulse corners make ngspice shorten its steps, and that alone moves
    the phase by up to 1e-3 rad at a pulse, nearly the same for either sign of
    charge. The mean of the two runs removes it, and any even-order part too.
    Each run is interpolated at its own phases, because the steps add up and
    move the later pulses of the two runs a few 0.01 rad apart.
    """
    if plus.h.shape != minus.h.shape or plus.h.size == 0:
        raise ValueError("the two injection runs differ in the number of injections")
    apart = np.abs(np.angle(np.exp(1j * (minus.phase - plus.phase))))
    if np.any(apart > tolerance):
        raise ValueError(f"the two injection runs put a pulse {np.max(apart):.3g} rad apart")
    return (periodic_interp(plus.phase, plus.h, at) + periodic_interp(minus.phase, minus.h, at)) / 2


def read_noise_raw(path):
    """Frequencies and every vector of an ASCII raw file that ngspice wrote of a noise plot.

    Names may hold spaces (some sources of the kit's compact models do), so
    the variable list is split at tabs. A name written twice keeps its first column.
    """
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        rows = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        listed = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    if count < 2 or rows < 1 or values_at != listed + count + 1:
        raise ValueError(f"{path}: the variable list does not match its count")
    names = []
    for line in lines[listed + 1:values_at]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise ValueError(f"{path}: variable line {line!r} not understood")
        names.append(fields[2].strip().lower())
    numbers = []
    for line in lines[values_at + 1:]:
        if line.strip():
            try:
                numbers.append(float(line.split("\t")[-1]))
            except ValueError:
                raise ValueError(f"{path}: value line {line!r} not understood") from None
    if len(numbers) != count * rows:
        raise ValueError(f"{path}: {len(numbers)} values for {count} vectors of {rows} points")
    table = np.array(numbers).reshape(rows, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is NaN or infinite")
    columns = {}
    for position, name in enumerate(names):
        columns.setdefault(name, table[:, position])
    if names[0] != "frequency":
        raise ValueError(f"{path}: the first vector is {names[0]!r}, not frequency")
    return columns["frequency"], columns


def device_noise(columns, at):
    """Each device's output noise amplitude at row at, from the vectors of a noise plot.

    A device's total is the vector onoise_NAME that its own sources
    (onoise_NAME_SOURCE) follow.
    """
    names = [name[len("onoise_"):] for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    listed = set(names)
    totals = {}
    for name in names:
        cut = max(name.rfind("_"), name.rfind(" "))
        while cut > 0:
            if name[:cut] in listed:
                break
            cut = max(name.rfind("_", 0, cut), name.rfind(" ", 0, cut))
        if cut <= 0:
            totals[name] = float(columns[f"onoise_{name}"][at])
    return totals


def instance_path(device):
    """Instance path of a flattened device name (n.xdut.xbuf.xamp_nn.nsg13_lv_nmos gives xdut.xbuf.xamp_nn...)."""
    head, _, rest = device.partition(".")
    return rest if len(head) == 1 and rest.startswith("x") else device


def analog_blocks(split, instance="xdut"):
    """Block of every element of the analog part by its instance path in the deck: {path: group}.

    The wiring's capacitors make no noise, so any noise of the wiring counts
    with the rest.
    """
    return {f"{instance}.{path}": group if group in SHARES else "rest" for path, group in split.owners.items()}


def device_shares(devices, total, blocks, tolerance=1e-3):
    """Fraction of the output noise power from each group of instances, the rest included.

    The entries are amplitudes, so they are squared before they are added,
    and their squares must add up to the total amplitude squared. blocks maps
    the instance paths of the analog part's elements to their groups
    (analog_blocks), and the coils are the instance COIL.
    """
    if not devices:
        raise ValueError("no device noise entries")
    power = {name: float(value) ** 2 for name, value in devices.items()}
    if not (np.isfinite(total) and total > 0 and all(np.isfinite(value) for value in power.values())):
        raise ValueError("the total or a device entry is not finite and positive")
    if abs(sum(power.values()) - total ** 2) > tolerance * total ** 2:
        raise ValueError(f"the device entries add up to {sum(power.values()) / total ** 2:.6g} of the total")
    shares = {name: 0.0 for name in SHARES}
    shares["rest"] = 0.0
    owners = {**blocks, COIL: "coil"}
    for device, value in power.items():
        steps = instance_path(device).split(".")
        prefixes = (".".join(steps[:count]) for count in range(len(steps), 0, -1))
        group = next((owners[prefix] for prefix in prefixes if prefix in owners), "rest")
        shares[group] += value / total ** 2
    return shares


def _preset(tune):
    # a difference near v_peak / q starts the coils with about the settled energy as current, and
    # the larger preset of the tuning bench pumps the bank's side nodes, whose slow return then
    # drifts the frequency under the injections
    return ["", "* preset oscillation, near the settled energy",
            f".ic v(tank_p)={{0.9*vdd+0.09}} v(tank_n)={{0.9*vdd-0.09}} v(vtune)={tune:g}"]


def settle_deck(macro, tune, name="settle"):
    lines = ["hinco pnoise: settled cycle from a preset oscillation", *macro, *_preset(tune)]
    lines += control(["save tank_p tank_n ct",
                       f"tran 2p {number(SETTLE)} 0 2p",
                       f"wrdata {name}.txt v(tank_p) v(tank_n) v(ct)"])
    return "\n".join(lines)


def _pwl(name, plus, minus, corners):
    return [f"{name} {plus} {minus} pwl("] + [f"+ {number(moment)} {number(current)}" for moment, current in corners] + ["+ )"]


def isf_deck(macro, tune, differential, common, stop, name):
    lines = ["hinco pnoise: charge injections into the tank", *macro, *_preset(tune), "",
             "* differential pulses from tank_n into tank_p"]
    lines += _pwl("iinjd", "tank_n", "tank_p", differential)
    lines += ["", "* common-mode pulses from ground into both sides"]
    lines += _pwl("iinjp", "0", "tank_p", common)
    lines += _pwl("iinjn", "0", "tank_n", common)
    lines += control(["save tank_p tank_n",
                       f"tran 2p {number(stop)} 0 2p",
                       f"wrdata {name}.txt v(tank_p) v(tank_n)"])
    return "\n".join(lines)


def noise_deck(macro, frequency, bias, zero):
    """Four short-circuit tank currents at every bias point, device lists at point zero, and the tune pin."""
    lines = ["hinco pnoise: short-circuit tank noise at bias points", *macro, "",
             "* tank forced, currents into 1 ohm: i_p, i_n, (i_p - i_n) / 2 and (i_p + i_n) / 2",
             f"vsense_p tank_p 0 dc {bias['tank_p'][0]:.6f} ac 1",
             f"vsense_n tank_n 0 dc {bias['tank_n'][0]:.6f}",
             "hpp pp 0 vsense_p 1",
             "hnn nn 0 vsense_n 1",
             "hdd dd 0 poly(2) vsense_p vsense_n 0 0.5 -0.5",
             "hcc cc 0 poly(2) vsense_p vsense_n 0 0.5 0.5",
             "",
             "* centre tap at its bias, open at the offset and the carrier",
             f"vbias_c bias_c 0 dc {bias['ct'][0]:.6f}",
             "lbias_c bias_c ct 1e6",
             "",
             "* lone coil for its differential inductance and loss",
             "xlm lm_p lm_n 0 hinco_coils",
             "vlm lm_p lm_n dc 0 ac 1"]
    commands = [f"ac lin 3 {number(frequency)} {number(2 * frequency)}", "wrdata coil.txt i(vlm)", "set filetype=ascii"]
    plot = 1
    for k in range(len(bias["tank_p"])):
        commands += [f"alter vsense_p dc = {bias['tank_p'][k]:.6f}",
                     f"alter vsense_n dc = {bias['tank_n'][k]:.6f}",
                     f"alter vbias_c dc = {bias['ct'][k]:.6f}"]
        for current in CURRENTS:
            # every noise run adds a spectrum plot and then an integrated one
            summary = " 1" if k == zero else ""
            commands += [f"noise v({current}) vsense_p lin 2 {number(OFFSET)} {number(frequency)}{summary}",
                         f"setplot noise{plot}",
                         f"wrdata noise_{k:02d}_{current}.txt onoise_spectrum"]
            if k == zero:
                commands += [f"write devices_{current}.raw"]
            plot += 2

    # the tune pin alone, its resistor noisy for this run only
    commands += [f"alter vsense_p dc = {bias['tank_p'][zero]:.6f}",
                 f"alter vsense_n dc = {bias['tank_n'][zero]:.6f}",
                 f"alter vbias_c dc = {bias['ct'][zero]:.6f}",
                 "alter rtune noisy = 1",
                 f"noise v(vtune) vsense_p lin 2 {number(OFFSET)} {number(frequency)} 1",
                 f"setplot noise{plot}",
                 "write devices_tune.raw"]
    lines += control(commands)
    return "\n".join(lines)


def _note(text):
    print(f"pnoise: {text}", file=sys.stderr)


def _settled(folder, name):
    """Time, differential signal, late rising crossings, frequency and peak of a settle run."""
    settled = waveforms.read_waveforms(folder / f"{name}.txt", required=("v(tank_p)", "v(tank_n)", "v(ct)"))
    time = settled[settled.scale]
    signal = settled["v(tank_p)"] - settled["v(tank_n)"]
    crossings = rising_crossings(time, signal)
    late = crossings[crossings > SETTLE / 2]
    if late.size < 12:
        raise BenchError(f"{name} has {late.size} rising crossings after {SETTLE / 2 * 1e9:g} ns")
    period = float(np.mean(np.diff(late[-11:])))
    peak = float(np.mean(cycle_swing(time, signal, late[-11:]))) / 2
    if not peak > 0.1:
        raise BenchError(f"the tank barely oscillates in {name} ({2 * peak:.3g} Vpp)")
    return settled, late, 1 / period, peak


def _noise_lists(folder, frequency):
    """S_pp, S_nn, S_dd and S_cc at the offset and at the carrier, one row a bias point."""
    at_offset = {current: np.empty(POINTS) for current in CURRENTS}
    at_carrier = {current: np.empty(POINTS) for current in CURRENTS}
    for k in range(POINTS):
        for current in CURRENTS:
            spectrum = waveforms.read_waveforms(folder / f"noise_{k:02d}_{current}.txt", required=("onoise_spectrum",))
            axis = spectrum[spectrum.scale]
            if axis.size != 2 or not (np.isclose(axis[0], OFFSET) and np.isclose(axis[1], frequency)):
                raise BenchError(f"noise_{k:02d}_{current}.txt does not hold the offset and the carrier frequency")
            at_offset[current][k], at_carrier[current][k] = spectrum["onoise_spectrum"] ** 2
    return at_offset, at_carrier


def _shares(folder, current, row, prefix, blocks):
    axis, columns = read_noise_raw(folder / f"devices_{current}.raw")
    if axis.size != 2 or "onoise_spectrum" not in columns:
        raise BenchError(f"devices_{current}.raw does not hold the two frequencies and the total")
    devices = device_noise(columns, row)
    quiet = [device for device in devices if instance_path(device) == "rtune" and devices[device] != 0]
    if quiet:
        raise BenchError(f"rtune is set noisy=0 but adds noise in devices_{current}.raw")
    shares = device_shares(devices, float(columns["onoise_spectrum"][row]), blocks=blocks)
    return {f"{prefix}{name}": value for name, value in shares.items()}


def run():
    root = Path.cwd()
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    code, tune = code_setting(), float(setting("SIGNOFF_VTUNE"))
    temperature = float(setting("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    blocks = analog_blocks(split_analog(netlist))
    awake = macro(root, header, netlist, code, tune)
    started = clock.monotonic()
    _note(f"phase noise estimate at code {code}, tune {tune:g} V, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          "from .noise at bias points weighted by differential and common-mode ISFs from charge injections")

    # settled cycle, and a second one at a higher tune voltage for K_vco
    simulate(folder, "settle", settle_deck(awake, tune), ["settle.txt"])
    settled, late, frequency, peak = _settled(folder, "settle")
    # step towards the middle of the 0.2 to 1.0 V range, so K_vco is read inside it
    raised = tune + TUNE_STEP if tune + TUNE_STEP <= 1.0 + 1e-9 else tune - TUNE_STEP
    simulate(folder, "settle_tune", settle_deck(macro(root, header, netlist, code, raised), raised, "settle_tune"),
              ["settle_tune.txt"])
    _, _, frequency_raised, _ = _settled(folder, "settle_tune")
    kvco = (frequency_raised - frequency) / (raised - tune)
    periods = np.diff(late[-11:])
    drift = np.mean(periods[:5]) / np.mean(periods[-5:]) - 1
    if abs(drift) > 1e-4:
        _note(f"the period still drifts by {drift:.2g} over the settled cycles")
    time = settled[settled.scale]
    period = 1 / frequency
    nodes = {name: settled[f"v({name})"] for name in ("tank_p", "tank_n", "ct")}
    phase, bias = cycle_samples(time, nodes, late[-2], late[-1])
    zero = int(np.argmin(np.abs(bias["tank_p"] - bias["tank_n"])))

    # noise at the bias points, the coil, and the tune pin
    quiet = macro(root, header, netlist, code, tune, quiet_tune=True)
    products = ["coil.txt", "devices_tune.raw"] + [f"devices_{current}.raw" for current in CURRENTS]
    products += [f"noise_{k:02d}_{current}.txt" for k in range(POINTS) for current in CURRENTS]
    simulate(folder, "noise", noise_deck(quiet, frequency, bias, zero), products)
    coil = waveforms.read_waveforms(folder / "coil.txt", required=("i(vlm)",))
    if not np.isclose(coil[coil.scale][0], frequency):
        raise BenchError("coil.txt is not at the carrier frequency")
    admittance = -coil["i(vlm)"][0]
    if not (admittance.real > 0 and admittance.imag < 0):
        raise BenchError(f"the lone coil reads {admittance:.4g} S, not a lossy inductance")
    inductance = (1 / admittance).imag / (TWO_PI * frequency)
    resistance = 1 / admittance.real
    capacitance = 1 / ((TWO_PI * frequency) ** 2 * inductance)
    charge_max = capacitance * peak
    at_offset, at_carrier = _noise_lists(folder, frequency)
    shares = _shares(folder, "dd", 1, "share_", blocks)
    shares.update(_shares(folder, "cc", 0, "share_cm_", blocks))
    tune_axis, tune_columns = read_noise_raw(folder / "devices_tune.raw")
    tune_devices = {instance_path(name): value for name, value in device_noise(tune_columns, 0).items()}
    if not (np.isclose(tune_axis[0], OFFSET) and tune_devices.get("rtune", 0) > 0):
        raise BenchError("devices_tune.raw holds no noise of rtune at the offset")
    tune_psd = tune_devices["rtune"] ** 2

    # isf, differential and common-mode injections taking turns, one run for each sign of charge
    charge = STEP * charge_max
    moments = injection_times(late[0], period, repeat=2)
    stop = moments[-1] + (GAP + FIT + 2) * period
    runs = {}
    for name, sign in (("isf_plus", 1), ("isf_minus", -1)):
        differential = triangle_pwl(moments[0::2], sign * charge, WIDTH)
        common_mode = triangle_pwl(moments[1::2], sign * COMMON_STEP * charge, WIDTH)
        simulate(folder, name, isf_deck(awake, tune, differential, common_mode, stop, name), [f"{name}.txt"])
        perturbed = waveforms.read_waveforms(folder / f"{name}.txt", required=("v(tank_p)", "v(tank_n)"))
        runs[name] = isf_from_injections(perturbed[perturbed.scale],
                                         perturbed["v(tank_p)"] - perturbed["v(tank_n)"],
                                         moments, sign * charge, FIT, GAP, width=WIDTH)
    split = {}
    for mode, part, scale in (("dm", slice(0, None, 2), 1), ("cm", slice(1, None, 2), COMMON_STEP)):
        plus, minus = (Isf(runs[name].phase[part], runs[name].h[part] / scale, runs[name].dphi[part],
                           runs[name].period[part]) for name in ("isf_plus", "isf_minus"))
        split[mode] = (plus, minus, odd_isf(plus, minus, phase))
    h_d, h_c = split["dm"][2], split["cm"][2]
    with open(folder / "isf.txt", "w") as stream:
        columns = {"index": np.arange(POINTS)}
        for mode in ("dm", "cm"):
            plus, minus, _ = split[mode]
            columns.update({f"phase_plus_{mode}": plus.phase, f"h_plus_{mode}": plus.h,
                            f"phase_minus_{mode}": minus.phase, f"h_minus_{mode}": minus.h})
        waveforms.write_table(stream, columns)
    steps = {mode: max(float(np.max(np.abs(run.dphi))) for run in split[mode][:2]) for mode in ("dm", "cm")}
    # the even part of the two runs is what the pulses do to the time steps, the floor of the method
    floor = {mode: float(np.max(np.abs(split[mode][0].dphi + split[mode][1].dphi) / 2)) for mode in ("dm", "cm")}
    if not 1e-3 <= steps["dm"] <= 1e-2:
        _note(f"the largest differential phase step is {steps['dm']:.3g} rad, outside 1e-3 to 1e-2")
    for mode, name in (("dm", "differential"), ("cm", "common-mode")):
        if not steps[mode] > 3 * floor[mode]:
            _note(f"the largest {name} phase step, {steps[mode]:.3g} rad, is near the floor of {floor[mode]:.3g} rad")

    # weighting
    s_dc, s_pn = cross_spectra(*(at_carrier[current] for current in CURRENTS))
    excess = {current: np.maximum(at_offset[current] - at_carrier[current], 0.0) for current in CURRENTS}
    cross_spectra(*(at_offset[current] for current in CURRENTS))
    white = white_terms(phase, h_d, h_c, at_carrier["dd"], at_carrier["cc"], s_dc)
    flicker = flicker_terms(phase, h_d, h_c, excess["pp"], excess["nn"], excess["cc"] - excess["dd"])
    swapped = flicker_terms(phase, -h_d, h_c, excess["nn"], excess["pp"], excess["cc"] - excess["dd"])
    total = white + flicker
    with open(folder / "noise.txt", "w") as stream:
        waveforms.write_table(stream, {"index": np.arange(POINTS), "phase": phase, **bias, "h_d": h_d, "h_c": h_c,
                                       **{f"s_{current}_carrier": at_carrier[current] for current in CURRENTS},
                                       **{f"s_{current}_offset": at_offset[current] for current in CURRENTS}})
    figures = {
        "pn_1mhz_dbc": dbc(total.total),
        "pn_dm_1mhz_dbc": dbc(total.dm),
        "pn_cm_1mhz_dbc": dbc(total.cm),
        "pn_cross_share": total.cross / total.total,
        "pn_white_1mhz_dbc": dbc(white.total),
        "isf_rms": np.sqrt(cycle_average(phase, h_d ** 2)) * charge_max,
        "isf_cm_rms": np.sqrt(cycle_average(phase, h_c ** 2)) * charge_max,
    }
    figures.update(shares)
    figures["pn_coil_1mhz_dbc"] = coil_dbc(resistance, temperature, capacitance, peak, OFFSET)
    figures["noise_factor_db"] = figures["pn_1mhz_dbc"] - figures["pn_coil_1mhz_dbc"]
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["pn_tune_1mhz_dbc"] = dbc(tune_psd * kvco ** 2 / (2 * OFFSET ** 2))
    if not all(np.isfinite(list(figures.values()))):
        raise BenchError("a figure is not finite")

    largest = max(SHARES, key=lambda name: shares[f"share_{name}"])
    largest_cm = max(SHARES, key=lambda name: shares[f"share_cm_{name}"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    _note(f"f0 {frequency / 1e9:.4f} GHz, swing {2 * peak:.3f} Vpp, L_dm {inductance * 1e9:.3f} nH, "
          f"R_p {resistance:.0f} ohm, C_dm {capacitance * 1e15:.1f} fF, dq {charge * 1e15:.3f} fC, "
          f"largest step {steps['dm']:.3g} rad (cm {steps['cm']:.3g}, floor {floor['cm']:.2g}), "
          f"flicker {dbc(flicker.total) if flicker.total > 0 else float('-inf'):.1f} dBc/Hz "
          f"({dbc(swapped.total) if swapped.total > 0 else float('-inf'):.1f} with the sides swapped), "
          f"4kT/R_p {4 * BOLTZMANN * (temperature + 273.15) / resistance:.3g} A^2/Hz, "
          f"largest contributor {largest} ({shares['share_' + largest]:.2f} of the differential noise at the carrier, "
          f"bias point {zero}), common mode at the offset {largest_cm} ({shares['share_cm_' + largest_cm]:.2f}), "
          f"{clock.monotonic() - started:.0f} s, ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    return command_main(run, "pnoise")


if __name__ == "__main__":
    sys.exit(main())
