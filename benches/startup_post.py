#!/usr/bin/env python3
"""Post script of the startup bench: reads g_K (the boost at the end of track phase K) from run.log in
$SIGNOFF_DIR (or the folder given) and prints settle_cycles."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_figures, run_post, settle_cycles  # noqa: E402


def figures(folder, log):
    levels = read_figures(log, "g")
    return [f"settle_cycles = {settle_cycles(levels)}", f"steady_boost_v = {levels[-1]:.4f}"]


if __name__ == "__main__":
    run_post("startup_post", figures)
