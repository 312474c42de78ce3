#!/usr/bin/env python3
"""A deck as ngspice runs it outside the sign-off command: deck.py DECK ROOT prints it with the project's own
.include files read in, $ROOT set to the project's root and each d_cosim file linked into the current folder."""
import re
import sys
from pathlib import Path


def inlined(path):
    """The file's text with the project's own .include files read in (the kit's stay as lines)."""
    path = Path(path)

    def one(match):
        target = path.parent / match[2]
        return inlined(target) if target.is_file() else match[0]

    return re.sub(r"(?im)^\.include\s+(['\"]?)([^'\"\s]+)\1[^\n]*$", one, path.read_text())


def runnable(deck, root):
    def linked(match):
        # ngspice lowers the case of sim_args and Icarus may then hang on a missing file: link it here instead
        link = Path(f"cosim{match.start()}")
        link.unlink(missing_ok=True)
        link.symlink_to(Path(match[2].replace("$ROOT", root)))
        return f"{match[1]}./{link}"

    text = re.sub(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")([^"]+)', linked, inlined(deck))
    return text.replace("$ROOT", root)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    print(runnable(sys.argv[1], sys.argv[2]), end="")
