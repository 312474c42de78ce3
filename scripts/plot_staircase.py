#!/usr/bin/env python3
"""Plots the staircase bench's codes against its input levels, with the ideal transfer, from a run folder of the
sign-off command (the folder given, searched for staircase/tt/run.log) to a PNG.
usage: plot_staircase.py RUNFOLDER OUT.png"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import LSB, MeasureError, read_figures, static_errors  # noqa: E402


def main(folder, out):
    logs = sorted(Path(folder).glob("**/staircase/tt/run.log"))
    if not logs:
        raise MeasureError(f"no staircase/tt/run.log under {folder}")
    text = logs[0].read_text(errors="replace")
    codes, vins = read_figures(text, "c"), read_figures(text, "vin")
    worst, offset = static_errors(codes, vins)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax, ax2) = plt.subplots(2, 1, figsize=(6, 6), dpi=100, sharex=True, height_ratios=[2, 1])
    line = [-0.5 + i / 100 for i in range(101)]
    ax.plot(line, [v / LSB + 127.5 for v in line], color="0.6", label="ideal (mid-code)")
    ax.plot(vins, codes, "o", label="transistors")
    ax.set_ylabel("output code")
    ax.set_title("singlerampadc staircase, 40 MS/s, tt (extracted core)")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    errors = [round(c) - (v / LSB + 127.5) - offset for c, v in zip(codes, vins)]
    ax2.plot(vins, errors, "o-")
    ax2.axhline(2, color="r", lw=0.8)
    ax2.axhline(-2, color="r", lw=0.8)
    ax2.set_ylim(-2.5, 2.5)
    ax2.set_xlabel("differential input (V)")
    ax2.set_ylabel("error (LSB)")
    ax2.set_title(f"after the best-fit offset ({offset:+.2f} LSB): worst {worst:.2f} LSB; limit +-2 LSB", fontsize=9)
    ax2.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out} from {logs[0]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot_staircase: {error}")
