import subprocess
import sys
from pathlib import Path

from gmid.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"


def test_core_netlist_is_its_generator_output(tmp_path):
    assert any(TABLES.glob("*.npz")), "gm/ID tables missing: run make tables"
    typed = subprocess.run([sys.executable, str(ROOT / "cells" / "core_gen.py")],
                           check=True, capture_output=True, text=True).stdout
    netlist = tmp_path / "core.spice"
    netlist.write_text(typed)
    assert main(["size", str(netlist), "--tables", str(TABLES)]) == 0
    assert netlist.read_text() == (ROOT / "cells" / "core.spice").read_text()
