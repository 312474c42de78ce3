#!/usr/bin/env python3
"""Post script of the residue bench: reads r_K (stage 1's differential residue when stage 2 samples it), n_K
(stage 1's comparator bits set) and vin_K from run.log in $SIGNOFF_DIR (or the folder given) and prints
residue_err_pct (after a best-fit offset, of the 1.0 V residue full scale) and residue_offset_mv."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_figures, residue_error_pct  # noqa: E402


def main(folder):
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise MeasureError(f"{log_path} is missing")
    log = log_path.read_text(errors="replace")
    worst, offset = residue_error_pct(read_figures(log, "r"), read_figures(log, "n"), read_figures(log, "vin"))
    print(f"residue_err_pct = {worst:.4f}")
    print(f"residue_offset_mv = {offset * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError) as error:
        print(f"residue_post: {error}", file=sys.stderr)
        sys.exit(1)
