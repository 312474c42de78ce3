#!/usr/bin/env python3
"""Post script of the noise bench: integrates the spectra that noise.sp wrote and prints each term, input-referred."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, charge_rms, input_referred_rms, noise_bandwidth, read_spectrum,  # noqa: E402
                     read_value, rms_from_density, run_post)

STAGE_GAIN = 4


def figures(folder, log):
    csum, cs = read_value(log, "csum_f"), read_value(log, "cs_f")
    load, delay = read_value(log, "cl_f"), read_value(log, "td_s")
    if not (0 < cs < csum < 2 * cs):
        raise MeasureError(f"summing node {csum:.4g} F against sampling {cs:.4g} F")
    if not (0.3e-12 < load < 2e-12) or not (0.02e-9 < delay < 2e-9):
        raise MeasureError(f"load {load:.4g} F or detector delay {delay:.4g} s out of any sense")
    to_input = csum / cs

    # detector: output noise over its own band, divided by its low-frequency gain
    freq, out = read_spectrum(folder / "noise_zcd.txt", "onoise_spectrum")
    _, inp = read_spectrum(folder / "noise_zcd.txt", "inoise_spectrum")
    gain_freq, gain = read_spectrum(folder / "noise_zcd_gain.txt", "hmag")
    if len(gain_freq) != len(freq) or any(abs(a / b - 1) > 1e-6 for a, b in zip(gain_freq, freq)):
        raise MeasureError("the detector's gain and noise records are not on one grid")
    if abs(out[0] / inp[0] / gain[0] - 1) > 0.02:
        raise MeasureError("the detector's .ac gain and its .noise gain disagree: not one operating point")
    zcd = input_referred_rms(freq, out, gain) * to_input
    bandwidth = noise_bandwidth(freq, gain)

    # ramp: differential current noise over the detector delay, on the load, through the stage gain
    freq, current = read_spectrum(folder / "noise_ramp.txt", "onoise_spectrum")
    ramp = charge_rms(freq, current, delay) / load / STAGE_GAIN

    freq, sampled = read_spectrum(folder / "noise_ktc.txt", "onoise_spectrum")
    ktc = rms_from_density(freq, sampled) * to_input

    # stage 2 is the same circuit, its sampling included, one stage gain further on
    stage2 = math.sqrt(zcd ** 2 + ramp ** 2 + ktc ** 2) / STAGE_GAIN

    total = math.sqrt(zcd ** 2 + ramp ** 2 + stage2 ** 2 + ktc ** 2)
    return [f"zcd_uv = {zcd * 1e6:.2f}", f"ramp_uv = {ramp * 1e6:.2f}", f"stage2_uv = {stage2 * 1e6:.2f}",
            f"ktc_uv = {ktc * 1e6:.2f}", f"noise_uv = {total * 1e6:.2f}",
            f"zcd_noise_bandwidth_mhz = {bandwidth / 1e6:.1f}", f"csum_over_cs = {to_input:.4f}",
            f"load_pf = {load * 1e12:.4f}", f"td_ns = {delay * 1e9:.4f}"]


if __name__ == "__main__":
    run_post("noise_post", figures)
