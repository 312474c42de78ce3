#!/usr/bin/env python3
"""Post script of the sine64 bench: reads the 64 codes c_K from run.log in $SIGNOFF_DIR (or the folder given) and
prints sndr_tr_db, the SNDR of the transistor record (signal in bin 29)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_figures, run_post, sndr_db  # noqa: E402


def figures(folder, log):
    codes = read_figures(log, "c")
    if len(codes) != 64:
        raise MeasureError(f"{len(codes)} codes in the log, 64 expected")
    return [f"sndr_tr_db = {sndr_db(codes, 29):.3f}"]


if __name__ == "__main__":
    run_post("sine64_post", figures)
