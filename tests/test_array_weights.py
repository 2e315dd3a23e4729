import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/array_weights.sp"
SCHEMATIC = ROOT / "cells/dac_array.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(tmp_path, cells):
    """The deck at the typical corner on the given array netlist; its figures by name."""
    header = [f".lib {MODELS}/models/{name}" for name in ("cornerMOSlv.lib mos_tt", "cornerCAP.lib cap_typ")]
    header += [".temp 27", ".param vdd=1.2", ".include cells.spice"]
    body = DECK.read_text().splitlines()
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text("\n".join(body[:1] + header + body[1:]) + "\n")
    shutil.copy(MODELS / ".spiceinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def moved(text, removed, retargeted):
    """The schematic with one unit removed and one unit moved to another plate."""
    lines = [line for line in text.splitlines() if not line.startswith(removed + " ")]
    name, old, new = retargeted
    lines = [line.replace(old, new, 1) if line.startswith(name + " ") else line for line in lines]
    return "\n".join(lines) + "\n"


def test_binary_array_has_no_error(tmp_path):
    code, figures = run(tmp_path, SCHEMATIC.read_text())
    assert code == 0
    assert figures["msb_error_lsb"] < 1e-6
    assert figures["weight_p9_lsb"] == pytest.approx(512, abs=1e-6)
    assert figures["weight_n5_lsb"] == pytest.approx(32, abs=1e-6)


@pytest.mark.parametrize("removed, retargeted, p9, n9", [
    ("xcp9_15", ("xcn8_0", "BN8", "BN9"), 496, 544),
    ("xcn9_15", ("xcp8_0", "BP8", "BP9"), 544, 496),
])
def test_worst_side_is_taken_in_either_order(tmp_path, removed, retargeted, p9, n9):
    # one side loses a plate-9 unit (16 lsb off), the other moves a plate-8 unit to plate 9 (32 lsb off)
    code, figures = run(tmp_path, moved(SCHEMATIC.read_text(), removed, retargeted))
    assert code == 0
    assert figures["weight_p9_lsb"] == pytest.approx(p9, rel=1e-6)
    assert figures["weight_n9_lsb"] == pytest.approx(n9, rel=1e-6)
    assert figures["msb_error_lsb"] == pytest.approx(32, rel=1e-6)


def test_netlist_without_the_array_fails(tmp_path):
    code, figures = run(tmp_path, "* no array here\n")
    assert code != 0 or "msb_error_lsb" not in figures
