"""Start-up loop gain: the pair's negative conductance over the rest of the tank's loss, on one circuit.

The analog part's netlist, extracted where the configuration draws it, is
split into its blocks, and each block of a whole tank sits behind its own
ammeters as in the model bench. A floating AC source sets the differential
voltage at the awake operating point and leaves the common mode free. The pair's admittance
is its ammeters' current, the rest of the tank's is the source's current less
the pair's, and both are read at the differential resonance, where the whole
tank's susceptance rises through zero.
"""
import sys
from pathlib import Path

import numpy as np

from measure import tank, waveforms
from measure.model_bench import tank_instance, tank_setup
from measure.spice import BenchError, command_main, control, number, setting, simulate, spiceinit

CODES = (0, 7)
TUNE = 0.6
SWEEP = (501, 3e9, 8e9)


def deck(includes, split, vdd):
    lines = ["hinco startup: the awake tank's admittances at codes 0 and 7, tune 0.6 V", *includes, "",
             "vlow lo 0 0", f"vsupply_vdd vdd 0 {vdd:.6f}", f"vsupply_hi hi 0 {vdd:.6f}", f"vload vload 0 {vdd:.6f}"]
    vectors = []
    for code in CODES:
        key = f"s{code}"
        lines += tank_instance(key, code, TUNE, "vdd", split, "dc 0 ac 1", "differential AC drive")
        lines += [f"x{key}_ldp {key}_out_p {key}_div_p vload 0 hinco_tspc_div2",
                  f"x{key}_ldn {key}_out_n {key}_div_n vload 0 hinco_tspc_div2"]
        vectors += [f"i(v{key}_dm)", f"i(v{key}_pair_p)", f"i(v{key}_pair_n)"]
    points, start, stop = SWEEP
    commands = [f"save {' '.join(vectors)}", f"ac lin {points} {number(start)} {number(stop)}",
                f"wrdata startup.txt {' '.join(vectors)}"]
    return "\n".join(lines + control(commands))


def resonance(frequency, susceptance):
    """The one frequency where the susceptance rises through zero, linearly interpolated."""
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size != 1:
        raise BenchError(f"the tank's susceptance rises through zero {rising.size} times in the sweep, not once")
    k = rising[0]
    return float(frequency[k] - susceptance[k] * (frequency[k + 1] - frequency[k]) / (susceptance[k + 1] - susceptance[k]))


def figures(data, code):
    """Loop gain, resonance and both conductances of one tank."""
    key = f"s{code}"
    frequency = np.real(data[data.scale])
    # the source's current runs from tank_p through it to tank_n, and each ammeter's into its block
    whole = -data[f"i(v{key}_dm)"]
    pair = (data[f"i(v{key}_pair_p)"] - data[f"i(v{key}_pair_n)"]) / 2
    if not (np.iscomplexobj(whole) and np.iscomplexobj(pair)):
        raise BenchError(f"{data.path} holds no complex currents")
    at = resonance(frequency, whole.imag)
    rest = whole - pair
    return {f"loop_gain_code{code}": tank.loop_gain(frequency, pair, rest, at),
            f"f_dm_code{code}_mhz": at / 1e6,
            f"g_pair_code{code}_ms": float(np.interp(at, frequency, pair.real)) * 1e3,
            f"g_rest_code{code}_ms": float(np.interp(at, frequency, rest.real)) * 1e3}


def run():
    root = Path.cwd()
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    includes, split = tank_setup(root, folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    simulate(folder, "startup", deck(includes, split, vdd), ["startup.txt"])
    vectors = [f"i(v{name})" for code in CODES for name in (f"s{code}_dm", f"s{code}_pair_p", f"s{code}_pair_n")]
    data = waveforms.read_waveforms(folder / "startup.txt", required=tuple(vectors), min_rows=4)
    found = {}
    for code in CODES:
        found.update(figures(data, code))
    if not all(np.isfinite(list(found.values()))):
        raise BenchError("a figure is not finite")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main():
    return command_main(run, "startup")


if __name__ == "__main__":
    sys.exit(main())
