"""The cells that hold the bootstrapped switch's isolated p-well, matched by netgen: make layout's own flat
extraction, with the drawn isolboxes, against the schematic. This stands in for signoff's LVS of these cells, whose
schematic reader has no isolbox (signoff/pending)."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LEAVES = ["bootsw", "topsw", "capdac", "dacsw", "cfsw", "zcd", "ramp", "phasegen"]
CELLS = {"bootsw": ["netlist/bootsw.spice"],
         "stage_core": [f"netlist/{leaf}.spice" for leaf in LEAVES] + ["spice/stage_core.spice"]}


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_isolated_well_cell_matches_its_schematic(cell, tmp_path):
    own = ROOT / "build/layout/own" / f"{cell}.spice"
    assert own.is_file(), f"{own} is missing: run make layout"
    assert " isolbox " in own.read_text(), "the own extraction holds no isolbox"

    # wiring capacitors out (the MIM capacitors are X devices and stay); each port gets a one-pin cell of its own,
    # so that netgen can't swap ports that the circuit makes symmetric (the six DAC bits)
    ports = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", (ROOT / CELLS[cell][-1]).read_text())[1].split()
    marks = "".join(f".subckt mark_{port} a\n.ends\n" for port in ports)
    tagged = "".join(f"xmark_{port} {port} mark_{port}\n" for port in ports)

    def marked(text):
        return marks + re.sub(rf"(?im)^(\.ends\s+{cell}\s*$|\.ends\s*$)", lambda m: tagged + m[1], text, count=0)

    def kept(line):
        words = line.split()
        if line[:1] in "Cc":
            return False
        # shorted dummies: a MOS with drain, gate and source on one net, a MIM with both plates on one
        model = next((word for word in words[1:] if word.startswith(("sg13_", "cap_"))), "")
        if model.startswith("sg13_") and words[1] == words[2] == words[3]:
            return False
        if model.startswith("cap_") and words[1] == words[2]:
            return False
        return True

    layout = tmp_path / "layout.spice"
    layout.write_text(marked("".join(line for line in own.read_text().splitlines(True) if kept(line))))
    schematic = tmp_path / "schematic.spice"
    parts = [KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"] + [ROOT / part for part in CELLS[cell][:-1]]
    schematic.write_text("".join(part.read_text() for part in parts) + marked((ROOT / CELLS[cell][-1]).read_text()))
    report = tmp_path / "lvs.out"
    done = subprocess.run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}",
                           str(KIT / "libs.tech/netgen/ihp-sg13g2_setup.tcl"), str(report)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    text = report.read_text()
    assert "Final result: Circuits match uniquely." in text, text[-3000:]
