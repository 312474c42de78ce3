#!/usr/bin/env python3
"""Post script of the residue bench: reads r_K (stage 1's differential residue when stage 2 samples it), n_K
(stage 1's comparator bits set), ref_K (vrefp - vrefn at the converter's pins then) and vin_K from run.log in $SIGNOFF_DIR (or the folder given) and prints
residue_err_pct (after a best-fit offset, of the 1.0 V residue full scale), residue_offset_mv, and droop_mv (the
largest change of the held residue over the 0.3 ns before stage 2 samples it, from rq_K)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_figures, residue_error_pct, run_post  # noqa: E402


def figures(folder, log):
    worst, offset = residue_error_pct(read_figures(log, "r"), read_figures(log, "n"), read_figures(log, "vin"),
                                      read_figures(log, "ref"))
    held, earlier = read_figures(log, "r"), read_figures(log, "rq")
    if len(held) != len(earlier):
        raise MeasureError(f"{len(held)} residues against {len(earlier)} earlier readings")
    droop = max(abs(r - q) for r, q in zip(held, earlier))
    return [f"residue_err_pct = {worst:.4f}", f"residue_offset_mv = {offset * 1e3:.3f}", f"droop_mv = {droop * 1e3:.3f}"]


if __name__ == "__main__":
    run_post("residue_post", figures)
