#!/usr/bin/env python3
"""Command bench noise: benches/noise.sp at the run's corner on the drawn blocks.

The deck's detector, ramp, array and switches are the extracted ones from $SIGNOFF_NETLIST (their definitions come
first, so they win over the schematics that the deck includes). The wiring between the blocks is read from the
extracted stage_core: each node's capacitance there (couplings counted as to ground) less what the blocks on it
hold themselves. The deck runs in $SIGNOFF_DIR under $SIGNOFF_HEADER, and noise_post.py's figures are printed with
the capacitances used.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import inlined  # noqa: E402
from measure import MeasureError  # noqa: E402
from noise_post import figures  # noqa: E402

# deck parameter: the extracted core's node, and the block pins on it whose own wiring the deck already holds
WIRES = {"c_sum": ("vxp", [("zcd", "vxp"), ("capdac", "topp"), ("topsw", "vxp")]),
         "c_out": ("outp", [("ramp", "outp"), ("cfsw", "out")]),
         "c_in": ("inp", [("bootsw", "in")]),
         "c_zc": ("zc", [("zcd", "zc"), ("ramp", "zc"), ("phasegen", "zc")])}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def wiring(netlist, cell="stage_core"):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist)
    if not match:
        raise MeasureError(f"no extracted {cell} in the netlist")
    total = {}
    for line in match[0].splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "c":
            value = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)F?", words[3], re.I)
            if not value:
                raise MeasureError(f"unreadable capacitor '{line.strip()}'")
            farads = float(value[1]) * SCALES[value[2].lower()]
            for node in words[1:3]:
                total[node] = total.get(node, 0.0) + farads
    return total


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = netlist.read_text()
    total = wiring(cells)
    values = {}
    for name, (node, pins) in WIRES.items():
        if not total.get(node):
            raise MeasureError(f"the extracted core has no wiring on {node}")
        own = sum(wiring(cells, block).get(pin, 0.0) for block, pin in pins)
        if total[node] - own < -0.5e-15:
            raise MeasureError(f"the blocks hold more wiring on {node} ({own:.4g} F) than the core ({total[node]:.4g} F)")
        values[name] = max(total[node] - own, 0.0)

    # the header comes last, so its vdd and models are the corner's
    text = inlined(Path(__file__).resolve().parent / "noise.sp")
    title, rest = text.split("\n", 1)
    text = f"{title}\n.include {netlist}\n" + re.sub(r"(?im)^\.lib\s.*$", "", rest)
    tail = [f".include {os.environ['SIGNOFF_HEADER']}"] + [f".param {k}={v:.6g}" for k, v in values.items()]
    text = re.sub(r"(?im)^\.end\s*$", "\n".join(tail) + "\n.end", text)
    (run / "run.sp").write_text(text)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, run / ".spiceinit")
    with open(run / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {run / 'run.log'}")
    for line in figures(run, (run / "run.log").read_text(errors="replace")):
        print(line)
    for name, value in values.items():
        print(f"{name}_ff = {value * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"noise_run: {error}", file=sys.stderr)
        sys.exit(1)
