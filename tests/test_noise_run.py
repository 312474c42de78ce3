"""The noise bench's wiring reader (benches/noise_run.py): each node's capacitance in one subcircuit, couplings
counted once on each of their two nodes."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_run  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """* two cells
.subckt zcd vdd vss vxp vxn
C0 vxp vss 2f
.ends zcd
.subckt stage_core vdd vss vxp vxn
X0 vxp vxn vss vss sg13_lv_nmos w=1u l=0.13u
C0 vxp vss 10f
C1 vxp vxn 0.004p
C2 vxn vss 3.5f
.ends stage_core
"""


def test_known_wiring_and_coupling_on_both_nodes():
    total = noise_run.wiring(NETLIST)
    assert total["vxp"] == pytest.approx(14e-15)
    assert total["vxn"] == pytest.approx(7.5e-15)
    assert noise_run.wiring(NETLIST, "zcd")["vxp"] == pytest.approx(2e-15)


def test_missing_cell_and_garbled_value_fail():
    with pytest.raises(MeasureError):
        noise_run.wiring(NETLIST, "ramp")
    with pytest.raises(MeasureError):
        noise_run.wiring(NETLIST.replace("3.5f", "3.5x"))
