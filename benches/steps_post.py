#!/usr/bin/env python3
"""Post script of the steps bench: reads run.log and crossings.txt in $SIGNOFF_DIR (or the folder given as the
argument) and prints the largest error after the best-fit offset of the staircase that reaches +0.49 V
(high_err_lsb) and of the alternating full-scale levels (swing_err_lsb), each with its own offset, the number of
phases 2 whose detector output is still high when the preset ends (stale_zc), the least crossing margin, and
stage 1's phase-2 timeline for the conversion whose crossing latch comes last."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossing_margins, least, read_columns, read_figures, run_post,  # noqa: E402
                     phase2_timeline, stale_crossings, static_errors)
from staircase_post import CLOCK, STAGES, T0, TPER  # noqa: E402

HIGH, SWING = 16, 10  # as in gen_inputs.py


def figures(folder, log):
    codes, vins = read_figures(log, "c"), read_figures(log, "vin")
    if len(codes) != HIGH + SWING:
        raise MeasureError(f"{len(codes)} codes in the log, {HIGH + SWING} expected")
    high_err, high_offset = static_errors(codes[:HIGH], vins[:HIGH])
    swing_err, swing_offset = static_errors(codes[HIGH:], vins[HIGH:])

    cols = read_columns(folder / "crossings.txt")
    names = [CLOCK] + [f"v(xadc.xs{s}.xcore.{n})" for s in (1, 2, 3) for n in ("pre", "zc")]
    names += [name for _, latch, phase2, _ in STAGES for name in (latch, phase2)] + ["v(xadc.o1p)", "v(xadc.o1n)"]
    for name in names:
        if name not in cols:
            raise MeasureError(f"crossings.txt has no column {name}")
    level = max(cols[STAGES[0][2]]) / 2
    stop = T0 + (HIGH + SWING + 1) * TPER
    clock, clock_inverted = cols[CLOCK], [2 * level - v for v in cols[CLOCK]]
    margins = {f"stage{stage}": crossing_margins(cols["time"], cols[latch], cols[phase2],
                                                 clock_inverted if ends_on_rise else clock, level, T0, stop)
               for stage, latch, phase2, ends_on_rise in STAGES}
    margin, where, index = least(margins)
    stale = [(stage, t) for stage in (1, 2, 3)
             for t in stale_crossings(cols["time"], cols[f"v(xadc.xs{stage}.xcore.pre)"],
                                      cols[f"v(xadc.xs{stage}.xcore.zc)"], level, T0, stop)]
    listed = ", ".join(f"stage {s} at {t * 1e9:.2f} ns" for s, t in stale) or "none"
    steps = phase2_timeline(cols["time"], clock, cols[STAGES[0][2]], cols["v(xadc.xs1.xcore.pre)"],
                            cols["v(xadc.xs1.xcore.zc)"], cols[STAGES[0][1]], cols["v(xadc.o1p)"], cols["v(xadc.o1n)"],
                            level, T0, stop)
    late = min(steps, key=lambda row: float("-inf") if row["margin"] is None else row["margin"])
    ns = {key: (f"{value * 1e9:.3f} ns" if value is not None else "none")
          for key, value in late.items() if key not in ("out_at_preset_end", "rate")}
    rate = f"{late['rate'] * 1e-9:.3f} V/ns" if late["rate"] is not None else "none"
    return [f"high_err_lsb = {high_err:.4f}", f"high_offset_lsb = {high_offset:.4f}",
            f"swing_err_lsb = {swing_err:.4f}", f"swing_offset_lsb = {swing_offset:.4f}",
            f"stale_zc = {len(stale)}", f"least_margin_ns = {margin * 1e9:.4f}",
            f"* least crossing margin: {where}, phase 2 number {index}",
            f"* zc high as the preset ends: {listed}",
            f"* stage 1, latest latch (phase 2 from {ns['p2_start']}): clock edge to p2 {ns['clock_to_p2']}, preset "
            f"{ns['preset']}, output {late['out_at_preset_end']:+.3f} V at its end, ramp to zc {ns['ramp']} "
            f"({rate}), zc to xd {ns['detector_to_latch']}, margin {ns['margin']}",
            f"* codes {[round(c) for c in codes]}"]


if __name__ == "__main__":
    run_post("steps_post", figures)
