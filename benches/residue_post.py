#!/usr/bin/env python3
"""Post script of the residue bench: reads r_K (stage 1's differential residue when stage 2 samples it), n_K
(stage 1's comparator bits set), ref_K (vrefp - vrefn at the converter's pins then) and vin_K from run.log in $SIGNOFF_DIR (or the folder given) and prints
residue_err_pct (after a best-fit offset, of the 1.0 V residue full scale) and residue_offset_mv."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_figures, residue_error_pct, run_post  # noqa: E402


def figures(folder, log):
    worst, offset = residue_error_pct(read_figures(log, "r"), read_figures(log, "n"), read_figures(log, "vin"),
                                      read_figures(log, "ref"))
    return [f"residue_err_pct = {worst:.4f}", f"residue_offset_mv = {offset * 1e3:.3f}"]


if __name__ == "__main__":
    run_post("residue_post", figures)
