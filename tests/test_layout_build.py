import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def project_copy(folder, block):
    """The Makefile and the layout scripts in folder, with a stale GDS of block at the build's target."""
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "layout", folder / "layout")
    target = folder / "build/layout" / f"{block}.gds"
    target.parent.mkdir(parents=True)
    target.write_bytes(b"stale")
    # older than the scripts, or make would take it as up to date
    os.utime(target, (0, 0))
    return target


def make(folder, *arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, capture_output=True, text=True,
                          timeout=600)


def test_missing_pcell_library_fails_and_removes_stale_gds(tmp_path):
    target = project_copy(tmp_path, "hinco_kick")
    empty = tmp_path / "klayout"
    empty.mkdir()
    result = make(tmp_path, "build/layout/hinco_kick.gds", f"KLAYOUT_PATH={empty}")
    assert result.returncode != 0, result.stdout + result.stderr
    assert not target.exists()
    assert "no PCell nmosHV in SG13_dev" in result.stderr


def test_script_that_writes_nothing_fails(tmp_path):
    target = project_copy(tmp_path, "hinco_blank")
    (tmp_path / "layout/hinco_blank.py").write_text('print("nothing drawn")\n')
    result = make(tmp_path, "build/layout/hinco_blank.gds")
    assert result.returncode != 0, result.stdout + result.stderr
    assert "nothing drawn" in result.stdout
    assert not target.exists()
    assert "KLayout wrote no layout" in result.stderr
