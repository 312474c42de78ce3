#!/usr/bin/env python3
"""Command bench model: block runs at the run's corner and mismatch sample, written to a parameter file, then the
real-number model on a 4096-point coherent sine near Nyquist at 40 and 60 MS/s."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import inlined, run_under  # noqa: E402
from measure import MeasureError, enob  # noqa: E402

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
MODEL = ROOT / "build" / "model" / "sine_tb.vvp"

POINTS = 4096
BIN = 2047               # coprime with 4096, just below Nyquist
AMPLITUDE = 0.4717       # V differential peak, -0.5 dBFS
RATES = {"enob": 40e6, "enob_60": 60e6}

# bench references and input common mode, fixed at every corner
FIXED = {"vrefp": 0.85, "vrefn": 0.35, "vcm": 0.6}
CAPS = [f"c{stage}{side}_{unit}" for stage in (1, 2, 3) for side in "pn"
        for unit in ["h1", "h2", "h3", "h4", "h5", "h6", "f", "off"]]
TRIPS = [f"trip_s{stage}_{k}" for stage in (1, 2, 3) for k in range(1, 7)] + [f"trip_f_{k}" for k in (1, 2, 3)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log):
    """{name: value} from the log's 'name = number' lines; a line 'name = ' with anything else fails."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z]\w*)\s*=\s*(\S*)", log):
        if not re.fullmatch(NUMBER, match[2]):
            if re.fullmatch(r"(?i)[-+]?(nan|inf)", match[2]):
                raise MeasureError(f"'{match[0].strip()}' is not a number")
            continue
        found[match[1]] = float(match[2])
    return found


def block_run(name, run, netlist, header):
    """One block deck under the run's netlist and header, in its own folder; its figures."""
    try:
        log = run_under(run / name, inlined(BENCHES / f"model_{name}.sp"), netlist, header)
    except RuntimeError as error:
        raise MeasureError(f"block run {name}: {error}") from error
    return figures(log)


def table(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"block run {run} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def numbered(found, prefix, run):
    """The run's PREFIX_1 .. PREFIX_N, which must be numbered from 1 without gaps."""
    numbers = sorted(int(m[1]) for m in (re.fullmatch(rf"{prefix}_(\d+)", name) for name in found) if m)
    if not numbers or numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"block run {run}: {prefix}_K not numbered 1..N ({numbers})")
    return len(numbers)


def parameters(run, netlist, header):
    """Every parameter of the model from the block runs of this corner and sample."""
    values = {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "seed": float(os.environ.get("SIGNOFF_SEED") or 0), **FIXED}
    values.update(table(block_run("caps", run, netlist, header), CAPS, "caps"))
    values.update(table(block_run("trips", run, netlist, header), TRIPS, "trips"))
    ramp = block_run("ramp", run, netlist, header)
    levels = numbered(ramp, "rate", "ramp")
    crossings = numbered(ramp, "cross", "ramp")
    names = ["t0", "t_end"] + [f"{p}_{k}" for k in range(1, levels + 1) for p in ("level", "rate")] \
        + [f"{p}_{m}" for m in range(1, crossings + 1) for p in ("cross", "slope", "delay")]
    values.update(table(ramp, names, "ramp"))
    values["rate_points"] = levels
    values["cross_points"] = crossings
    return values


def write_parameters(path, values):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def model_codes(params, codes, rate, points, signal_bin, amplitude, noise, start=0.0):
    """Codes of the model for a coherent sine, and the least time it saw from a ramp's stop to the end of its
    phase 2 (ns; negative for a residue frozen by the phase end)."""
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL} is missing (make model)")
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={params}", f"+codes={codes}", f"+rate={rate:g}",
                           f"+points={points}", f"+bin={signal_bin}", f"+amplitude={amplitude}",
                           f"+noise={1 if noise else 0}", f"+start={start}"], capture_output=True, text=True)
    margin = re.search(r"(?m)^margin_ns = (\S+)", done.stdout)
    if done.returncode != 0 or not margin:
        raise MeasureError(f"the model stopped: {(done.stdout + done.stderr).strip()[-400:]}")
    text = Path(codes).read_text().split()
    if len(text) != points or not all(re.fullmatch(r"\d+", word) for word in text):
        raise MeasureError(f"{codes}: {len(text)} codes where {points} were due, or a code not a number")
    return [int(word) for word in text], float(margin[1])


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    values = parameters(run, netlist, header)
    write_parameters(run / "params.txt", values)
    for figure, rate in RATES.items():
        codes, margin = model_codes(run / "params.txt", run / f"codes_{figure}.txt", rate, POINTS, BIN, AMPLITUDE,
                                    noise=True)
        print(f"{figure} = {enob(codes, BIN):.3f}")
        print(f"{figure}_phase_left_ns = {margin:.3f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        sys.exit(1)
