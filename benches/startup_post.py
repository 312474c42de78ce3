#!/usr/bin/env python3
"""Post script of the startup bench: reads g_K (the boost at the end of track phase K) from run.log in
$SIGNOFF_DIR (or the folder given) and prints settle_cycles."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_figures, settle_cycles  # noqa: E402


def main(folder):
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise MeasureError(f"{log_path} is missing")
    levels = read_figures(log_path.read_text(errors="replace"), "g")
    print(f"settle_cycles = {settle_cycles(levels)}")
    print(f"steady_boost_v = {levels[-1]:.4f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
