#!/usr/bin/env python3
"""A deck as ngspice runs it outside the sign-off command: deck.py DECK ROOT prints it with the project's own
.include files read in, $ROOT set to the project's root and each d_cosim file linked into the current folder."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


def inlined(path):
    """The file's text with the project's own .include files read in (the kit's stay as lines)."""
    path = Path(path)

    def one(match):
        target = path.parent / match[2]
        return inlined(target) if target.is_file() else match[0]

    return re.sub(r"(?im)^\.include\s+(['\"]?)([^'\"\s]+)\1[^\n]*$", one, path.read_text())


def without_cells(text, netlist_text):
    """The deck's text without its own definitions of the cells that the netlist defines."""
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)
    for name in names:
        text = re.sub(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", "", text)
    return text


def runnable(deck, root):
    def linked(match):
        # ngspice lowers the case of sim_args and Icarus may then hang on a missing file: link it here instead
        link = Path(f"cosim{match.start()}")
        link.unlink(missing_ok=True)
        link.symlink_to(Path(match[2].replace("$ROOT", root)))
        return f"{match[1]}./{link}"

    text = re.sub(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")([^"]+)', linked, inlined(deck))
    return text.replace("$ROOT", root)


def run_under(folder, text, netlist, header):
    """Runs a deck's text under the sign-off command's netlist and header in its own folder: the netlist's cells
    first, the deck's own .lib lines and copies of those cells dropped, the header last so that its vdd and models
    are the corner's. Returns the log; a run that ngspice ends with an error raises RuntimeError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = text.split("\n", 1)
    rest = without_cells(re.sub(r"(?im)^\.lib\s.*$", "", rest), Path(netlist).read_text())
    rest = re.sub(r"(?im)^\.end\s*$", f".include {header}\n.end", rest)
    (folder / "run.sp").write_text(f"{title}\n.include {netlist}\n{rest}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, HOME=str(folder), PDK="ihp-sg13g2"))
    log = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", log):
        raise RuntimeError(f"ngspice failed on {folder / 'run.sp'}; see {folder / 'run.log'}")
    return log


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    print(runnable(sys.argv[1], sys.argv[2]), end="")
