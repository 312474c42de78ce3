"""The committed generated files equal what their generators write now: each leaf's netlist (xschem, through
scripts/netlist.sh), the benches' input and read-out includes (benches/gen_inputs.py) and the model bench's
comparator deck (benches/model_trips_gen.py)."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = sorted(p.stem for p in (ROOT / "xschem").glob("*.sch"))


def test_there_are_leaves():
    assert LEAVES, "no xschem leaves found"


@pytest.mark.parametrize("cell", LEAVES)
def test_netlist_is_current(cell, tmp_path):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not installed")
    out = tmp_path / f"{cell}.spice"
    subprocess.run([str(ROOT / "scripts/netlist.sh"), f"xschem/{cell}.sch", str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "netlist" / f"{cell}.spice").read_text(), f"run make netlist: {cell}"


@pytest.mark.parametrize("kind", ["staircase", "cases", "residue", "sine64", "steps"])
def test_bench_includes_are_current(kind, tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/gen_inputs.py"), kind, str(tmp_path)], check=True)
    written = sorted(tmp_path.glob(f"{kind}_*.inc"))
    assert written, f"gen_inputs.py {kind} wrote nothing"
    for path in written:
        assert path.read_text() == (ROOT / "tests/cases" / path.name).read_text(), f"regenerate tests/cases/{path.name}"


def test_model_trips_deck_is_current(tmp_path):
    out = tmp_path / "model_trips.sp"
    subprocess.run([sys.executable, str(ROOT / "benches/model_trips_gen.py"), "--out", str(out)], check=True)
    assert out.read_text() == (ROOT / "benches/model_trips.sp").read_text(), "run benches/model_trips_gen.py"
