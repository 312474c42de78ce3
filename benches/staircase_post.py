#!/usr/bin/env python3
"""Post script of the staircase bench: reads the deck's run.log and crossings.txt in $SIGNOFF_DIR (or the folder
given as the argument) and prints max_err_lsb, offset_lsb and crossing_margin_ns (least over the three stages and
every conversion of the record). A stage's phase ends at the clock edge where the next stage samples if this one
never crosses: clk rising for stages 1 and 3, falling for stage 2. Exits non-zero when anything it needs is missing
or garbled."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossing_margins, least, read_columns, read_figures, run_post, static_errors  # noqa: E402

T0, TPER, LEVELS = 50e-9, 25e-9, 16  # as in gen_inputs.py
CLOCK = "v(clk)"
STAGES = ((1, "v(xadc.xd1)", "v(xadc.xs1.xcore.p2)", True),
          (2, "v(xadc.xd2)", "v(xadc.xs2.xcore.p2)", False),
          (3, "v(xadc.xd3)", "v(xadc.xs3.xcore.p2)", True))


def figures(folder, log):
    codes, vins = read_figures(log, "c"), read_figures(log, "vin")
    if len(codes) != LEVELS:
        raise MeasureError(f"{len(codes)} codes in the log, {LEVELS} expected")
    worst, offset = static_errors(codes, vins)
    cols = read_columns(folder / "crossings.txt")
    for name in [CLOCK] + [name for _, latch, phase2, _ in STAGES for name in (latch, phase2)]:
        if name not in cols:
            raise MeasureError(f"crossings.txt has no column {name}")
    level = max(cols[STAGES[0][2]]) / 2
    clock, clock_inverted = cols[CLOCK], [2 * level - v for v in cols[CLOCK]]
    margins = {f"stage{stage}": crossing_margins(cols["time"], cols[latch], cols[phase2],
                                                 clock_inverted if ends_on_rise else clock, level,
                                                 T0, T0 + (LEVELS + 1) * TPER)
               for stage, latch, phase2, ends_on_rise in STAGES}
    margin, where, index = least(margins)
    return [f"max_err_lsb = {worst:.4f}", f"offset_lsb = {offset:.4f}", f"crossing_margin_ns = {margin * 1e9:.4f}",
            f"* least crossing margin: {where}, phase 2 number {index}; codes {[round(c) for c in codes]}"]


if __name__ == "__main__":
    run_post("staircase_post", figures)
