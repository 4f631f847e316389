from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ("hinco_analog", "hinco_core", "hinco_pair", "hinco_bank", "hinco_varactor", "hinco_header", "hinco_kick",
             "hinco_buffer")


@pytest.fixture
def schematic(tmp_path):
    """The analog part's schematic with every block's, in one file as signoff writes a bench's cells."""
    path = tmp_path / "schematic.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in SCHEMATIC))
    return path
