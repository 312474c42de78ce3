#!/usr/bin/env python3
"""Writes the input sources and read-out lines that the converter benches include.

Each bench holds one differential input level (or sine sample) per clock period: level K is set at the rising clock
edge t0 + K*tper, where stage 1 starts tracking, and sampled on the falling edge half a period later. The corrected
code of sample K leaves the alignment logic three cycles after its sampling edge and is read 2 ns after that, at
t0 + (K+3.5)*tper + 2 ns.

The residue bench reads stage 1's differential output and its comparator count when stage 2 samples it. The core
bench drives stage 1's thermometer itself, as ideal comparators would set it for the same levels.

The 64-sample sine bench reads its codes the same way; its input is a sine source in the deck.

The steps bench applies each level 5 ns before its track phase starts: a 16-step staircase from +0.49 V down, then
full-scale levels that swap sign every conversion.

usage: gen_inputs.py staircase|cases|residue|sine64|rates|steps OUTDIR
"""
import sys
from pathlib import Path

TPER = 25e-9      # 40 MS/s
T0 = 50e-9        # two cycles of warm-up from all-zero nodes (no operating point)
EDGE = 100e-12    # input source edge
LATENCY = 3       # cycles of zc_align
READ = 3e-9       # read-out after the output edge (d_cosim adds about 1 ns)
HOLD = 0.3e-9     # residue bench: the held output is read this long before stage 2 samples it too


def staircase_levels():
    """16 DC levels evenly over +-95 % of the 1.0 V differential full scale."""
    step = 0.95 / 15
    return [-0.475 + k * step for k in range(16)]


def high_levels():
    """16 DC levels from +0.49 V down in 62.5 mV steps, so the top one sits in stage 1's last sub-range end."""
    return [0.49 - k * 0.0625 for k in range(16)]


def swing_levels():
    """Full-scale levels of alternating sign, as a near-Nyquist input gives them."""
    return [0.49, -0.49, 0.45, -0.40, 0.49, -0.30, 0.40, -0.49, 0.30, -0.45]


def case_levels():
    """Over-range cases: +-130 % of full scale, each followed by a step back into range (-0.2 and +0.2 V)."""
    return [0.0, -0.65, -0.2, 0.65, 0.2, -0.65, 0.65, 0.0]


def residue_levels():
    """24 DC levels: 4 mV either side of each of stage 1's six sub-range edges, and twelve more across the range."""
    edges = [e + d for e in (-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125) for d in (-0.004, 0.004)]
    others = [-0.475, -0.40, -0.25, -0.125, -0.03, 0.0, 0.03, 0.09, 0.125, 0.25, 0.40, 0.475]
    return sorted(edges + others)


def thermometer(levels, header):
    """The core bench's thermometer: t1..t6 set as ideal comparators would set them for each level (t1 lowest)."""
    rows = pwl_rows(levels)
    lines = [header]
    for k, edge in enumerate((-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125), start=1):
        pts = " ".join(f"{t * 1e9:.3f}n {{{'vdd' if v > edge else 0}}}" for t, v in rows)
        lines.append(f"vt{k} t{k} 0 pwl({pts})")
    return "\n".join(lines) + "\n"


def pwl_rows(levels, lead=0.0):
    rows = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        rows.append((T0 + k * TPER - lead, levels[k - 1]))
        rows.append((T0 + k * TPER - lead + EDGE, levels[k]))
    return rows


def sources(levels, header, lead=0.0):
    rows = pwl_rows(levels, lead)
    lines = [header]
    for name, node, sign in (("vinps", "vps", "+"), ("vinns", "vns", "-")):
        pts = " ".join(f"{t * 1e9:.3f}n {{vcm{sign}({v:.6f})/2}}" for t, v in rows)
        lines.append(f"{name} {node} 0 pwl({pts})")
    return "\n".join(lines) + "\n"


def readout(count, header):
    lines = [header]
    for k in range(count):
        lines.append(f"meas tran c_{k} find code at={(T0 + (k + 0.5 + LATENCY) * TPER + READ) * 1e9:.3f}n")
        lines.append(f"meas tran vin_{k} find vind at={(T0 + k * TPER + TPER / 2) * 1e9:.3f}n")
    return "\n".join(lines) + "\n"


def residue_readout(count, header):
    """Stage 2 samples stage 1's residue of level K at its p1e falling edge after t0 + K*tper + tper/2 + 1 ns; the
    reference difference at the converter's pins is read at the same instant, and the residue once more HOLD
    earlier (rq_K), for the held output's droop."""
    lines = [header]
    for k in range(count):
        td = (T0 + k * TPER + TPER / 2 + 1e-9) * 1e9
        lines.append(f"meas tran r_{k} find vres when p1e2n=0.5 fall=1 td={td:.3f}n")
        lines.append(f"meas tran n_{k} find nbits when p1e2n=0.5 fall=1 td={td:.3f}n")
        lines.append(f"meas tran ref_{k} find vref when p1e2n=0.5 fall=1 td={td:.3f}n")
        lines.append(f"meas tran vin_{k} find vind at={(T0 + k * TPER + TPER / 2) * 1e9:.3f}n")
        lines.append(f"meas tran ts_{k} when p1e2n=0.5 fall=1 td={td:.3f}n")
        lines.append(f"let tq = ts_{k} - {HOLD * 1e9:g}n")
        lines.append(f"meas tran rq_{k} find vres at=$&tq")
    return "\n".join(lines) + "\n"


def rate_levels():
    """Four DC levels for the runs against clock rate."""
    return [-0.3, -0.1, 0.1, 0.3]


RATES = {"5": 200e-9, "10": 100e-9, "20": 50e-9, "40": 25e-9}


def rate_files(name, period, head):
    """Clock, input and run lines of one rates run: two 40 MS/s warm-up cycles, then the four levels at the run's
    period. The code of level K is read 1 ns after its output edge; power is averaged over the four conversions.
    Run "stop" converts the levels at 40 MS/s, then holds the clock low for 1 us and averages the last 800 ns."""
    levels = rate_levels()
    stop = name == "stop"
    period = TPER if stop else period
    edges = [k * TPER for k in range(2)] + [T0 + k * period for k in range(len(levels) + LATENCY + 2)]
    clock = []
    for start in edges:
        clock += [f"{start * 1e9:.3f}n 0", f"{(start + EDGE) * 1e9:.3f}n {{vdd}}",
                  f"{(start + (TPER if start < T0 else period) / 2) * 1e9:.3f}n {{vdd}}",
                  f"{(start + (TPER if start < T0 else period) / 2 + EDGE) * 1e9:.3f}n 0"]
    end = edges[-1] + period
    sample = [T0 + k * period + period / 2 for k in range(len(levels))]
    reads = [t + (LATENCY - 0.5) * period + period / 2 + READ for t in sample]
    tstop = (reads[-1] + 1e-9) if not stop else end + 1e-6
    pwl = [(0.0, 0.0)] + [(T0 + k * period, v) for k, v in enumerate(levels)]
    lines = [head, "vclk clks 0 pwl(" + " ".join(clock) + ")"]
    for source, node, sign in (("vinps", "vps", "+"), ("vinns", "vns", "-")):
        points = []
        for k, (t, v) in enumerate(pwl):
            if k:
                points.append(f"{t * 1e9:.3f}n {{vcm{sign}({pwl[k - 1][1]:.6f})/2}}")
            points.append(f"{(t + EDGE if k else 0) * 1e9:.3f}n {{vcm{sign}({v:.6f})/2}}")
        lines.append(f"{source} {node} 0 pwl(" + " ".join(points) + ")")
    tran = f"{head}\ntran 0.1n {tstop * 1e9:.3f}n uic\n"
    run = [head] + [f"meas tran c_{k} find code at={t * 1e9:.3f}n" for k, t in enumerate(reads)]
    window = (end + 0.2e-6, end + 1e-6) if stop else (T0, T0 + len(levels) * period)
    run.append(f"meas tran p_w avg ptot from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n")
    run.append(f"let period_s = {period:.6g}")
    return "\n".join(lines) + "\n", tran, "\n".join(run) + "\n"


def main(argv):
    if len(argv) != 3 or argv[1] not in ("staircase", "cases", "residue", "sine64", "rates", "steps"):
        sys.exit(__doc__)
    kind, out = argv[1], Path(argv[2])
    if kind == "rates":
        for name, period in list(RATES.items()) + [("stop", TPER)]:
            head = f"* Generated by benches/gen_inputs.py rates; do not edit. Run {name}."
            sources_text, tran_text, meas_text = rate_files(name, period, head)
            (out / f"rates_{name}_pwl.inc").write_text(sources_text)
            (out / f"rates_{name}_tran.inc").write_text(tran_text)
            (out / f"rates_{name}_meas.inc").write_text(meas_text)
        return
    if kind == "sine64":
        head = "* Generated by benches/gen_inputs.py sine64; do not edit."
        lines = [line for line in readout(64, head).split("\n") if "vin_" not in line]
        (out / "sine64_meas.inc").write_text("\n".join(lines))
        return
    if kind == "steps":
        head = "* Generated by benches/gen_inputs.py steps; do not edit."
        levels = high_levels() + swing_levels()
        (out / "steps_pwl.inc").write_text(sources(levels, head, lead=5e-9))
        (out / "steps_meas.inc").write_text(readout(len(levels), head))
        return
    levels = {"staircase": staircase_levels, "cases": case_levels, "residue": residue_levels}[kind]()
    head = f"* Generated by benches/gen_inputs.py {kind}; do not edit."
    (out / f"{kind}_pwl.inc").write_text(sources(levels, head))
    if kind == "residue":
        (out / "residue_therm.inc").write_text(thermometer(levels, head))
    lines = residue_readout if kind == "residue" else readout
    (out / f"{kind}_meas.inc").write_text(lines(len(levels), head))


if __name__ == "__main__":
    main(sys.argv)
