"""Decks and ngspice runs of the command benches, in the run folder that signoff gives them."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"not available or has zero length|unable to open|undefined parameter|"
                     r"too (few|many) parameters|no convergence|no such plot", re.I)


class BenchError(Exception):
    pass


def number(value):
    return f"{value:.9e}"


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def code_setting():
    value = float(setting("SIGNOFF_CODE"))
    if value != int(value) or not 0 <= value <= 7:
        raise BenchError(f"SIGNOFF_CODE {value:g} is not a bank code from 0 to 7")
    return int(value)


def macro(root, header, netlist, code, tune, quiet_tune=False):
    """The analog macro and its coils awake at a code and tune voltage, pins from kit inverters, divider loads."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root / "benches" / "loads" / "hinco_tspc_div2.sp"}"',
        "",
        "vdd vdd 0 {vdd}",
        "vload vload 0 {vdd}",
        "",
        "* control pins from kit inverters, the macro held awake",
        "vpdn pdn 0 {vdd}",
        "vbe bein 0 0",
    ]
    lines += [f"vcd{bit} code{bit}n 0 {{vdd*{1 - value}}}" for bit, value in enumerate(bits)]
    lines += [
        "xipd core_pd pdn vdd 0 sg13g2_inv_1",
        "xibp buf_pd pdn vdd 0 sg13g2_inv_1",
        "xibe buf_en bein vdd 0 sg13g2_inv_1",
        "xik kick pdn vdd 0 sg13g2_inv_1",
    ]
    lines += [f"xic{bit} code{bit} code{bit}n vdd 0 sg13g2_inv_1" for bit in range(3)]
    lines += [
        f"vtune tune_src 0 {tune:g}",
        "rtune tune_src vtune 1k" + (" noisy=0" if quiet_tune else ""),
        "",
        "xdut vdd 0 core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct hinco_analog",
        "xcoil tank_p tank_n ct hinco_coils",
        "xldp out_p div_p vload 0 hinco_tspc_div2",
        "xldn out_n div_n vload 0 hinco_tspc_div2",
    ]
    return lines


def control(commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end", ""]


def spiceinit(folder):
    osdi = Path(setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}.osdi" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck, products):
    """Run one deck in the folder; an error line in the log, a non-zero exit or a missing product raises."""
    folder = Path(folder)
    for product in products:
        (folder / product).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    problems = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or problems:
        cause = problems[0] if problems else f"exit code {done.returncode}"
        raise BenchError(f"ngspice {name}: {cause[:200]} (see {log})")
    missing = [product for product in products if not (folder / product).exists()]
    if missing:
        raise BenchError(f"ngspice {name} wrote no {', '.join(missing)} (see {log})")


def simulate_all(folder, runs, jobs):
    """Run (name, deck, products) decks in the folder, up to jobs at a time; the first failure in list order raises.

    Each ngspice run keeps one thread, and every run is waited for before anything raises.
    """
    if jobs < 1:
        raise ValueError("jobs must be at least 1")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = [pool.submit(simulate, folder, name, deck, products) for name, deck, products in runs]
    for future in pending:
        future.result()


def command_main(run, name, errors=()):
    """Run a command bench; a bench error, a bad or missing file or a garbled input is printed and gives exit code 1."""
    try:
        run()
    except (BenchError, OSError, ValueError, KeyError, *errors) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"{name}: {message}", file=sys.stderr)
        return 1
    return 0
