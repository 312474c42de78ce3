#!/usr/bin/env python3
"""Post script of the sine64 bench: reads the 64 codes c_K from run.log in $SIGNOFF_DIR (or the folder given) and
prints sndr_tr_db, the SNDR of the transistor record (signal in bin 29)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_figures, sndr_db  # noqa: E402


def main(folder):
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise MeasureError(f"{log_path} is missing")
    codes = read_figures(log_path.read_text(errors="replace"), "c")
    if len(codes) != 64:
        raise MeasureError(f"{len(codes)} codes in the log, 64 expected")
    print(f"sndr_tr_db = {sndr_db(codes, 29):.3f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError) as error:
        print(f"sine64_post: {error}", file=sys.stderr)
        sys.exit(1)
