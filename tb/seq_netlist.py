"""The sequencer's gate netlist, synthesised by the project's own Yosys script into a folder of the caller's."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/hinco_seq_synth.tcl"


class SynthesisError(RuntimeError):
    pass


def synthesize(folder):
    """Path of the netlist written under folder; a missing tool or script, or a failed run, raises.

    The script names its input and output relative to the project's root, so it is run from folder
    with rtl/ linked in and writes folder/build/seq/hinco_seq_gates.v.
    """
    if shutil.which("yosys") is None:
        raise SynthesisError("yosys is not installed")
    if not SCRIPT.is_file():
        raise SynthesisError(f"{SCRIPT} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "rtl"
    if link.is_symlink():
        link.unlink()
    link.symlink_to(ROOT / "rtl", target_is_directory=True)
    netlist = folder / "build/seq/hinco_seq_gates.v"
    netlist.unlink(missing_ok=True)

    log = folder / "hinco_seq_synth.log"
    try:
        run = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(SCRIPT)], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SynthesisError("yosys did not finish in 600 s") from None
    if run.returncode or not netlist.is_file():
        raise SynthesisError(f"yosys failed ({log}): {run.stdout[-500:]}{run.stderr[-500:]}")
    return netlist
