#!/usr/bin/env python3
"""Command bench sine64: the same 64-sample coherent sine (bin 29, 40 MS/s) through the converter on transistors
(benches/sine64.sp on the run's netlist) and through the model with parameters from this run's block runs, noise
off in both. Prints each SNDR and their gap."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
from deck import run_under, runnable  # noqa: E402
from measure import MeasureError, read_figures, sndr_db  # noqa: E402

BENCHES = Path(__file__).resolve().parent
POINTS = 64
BIN = 29
AMPLITUDE = 0.45   # V differential peak, as sine64.sp
# c_0 is the sample taken two and a half periods after the deck's start, and the deck's sine starts at 17 degrees
START = 2.5 + 17 / 360 * POINTS / BIN


def transistors(run, netlist, header):
    folder = run / "converter"
    folder.mkdir(parents=True, exist_ok=True)
    # the deck's d_cosim file is linked into the folder it runs in
    here = Path.cwd()
    os.chdir(folder)
    try:
        text = runnable(BENCHES / "sine64.sp", str(BENCHES.parent))
    finally:
        os.chdir(here)
    try:
        return codes_from_log(run_under(folder, text, netlist, header))
    except RuntimeError as error:
        raise MeasureError(str(error)) from error


def codes_from_log(log):
    codes = read_figures(log, "c")
    if len(codes) != POINTS:
        raise MeasureError(f"{len(codes)} codes in the transistor run, {POINTS} expected")
    return codes


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])

    values = model_run.parameters(run, netlist, header)
    model_run.write_parameters(run / "params.txt", values)
    model, _ = model_run.model_codes(run / "params.txt", run / "codes_model.txt", 40e6, POINTS, BIN, AMPLITUDE,
                                     noise=False, start=START)
    measured = transistors(run, netlist, header)

    sndr_tr, sndr_model = sndr_db(measured, BIN), sndr_db(model, BIN)
    print(f"sndr_tr_db = {sndr_tr:.3f}")
    print(f"sndr_model_db = {sndr_model:.3f}")
    print(f"sndr_gap_db = {abs(sndr_tr - sndr_model):.3f}")
    print("codes_tr = " + " ".join(str(round(c)) for c in measured))
    print("codes_model = " + " ".join(str(c) for c in model))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"sine64_run: {error}", file=sys.stderr)
        sys.exit(1)
