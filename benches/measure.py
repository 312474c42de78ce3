"""Measurements of the converter benches: the figures that the decks' post scripts print.

Product code, with tests in tests/test_measure.py. Every function raises MeasureError on an input it cannot
judge (missing, garbled, too short), so a bench whose output is damaged fails instead of passing.
"""
import math
import re
from pathlib import Path

LSB = 1.0 / 256          # 1.0 V differential full scale, 8 bits


class MeasureError(Exception):
    pass


def read_figures(log_text, prefix):
    """{K: value} from lines 'PREFIX_K = value' (ngspice meas output) of a run log."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*{re.escape(prefix)}_(\d+)\s*=\s*(\S+)", log_text):
        try:
            found[int(match[1])] = float(match[2])
        except ValueError as error:
            raise MeasureError(f"unreadable value in '{match[0].strip()}'") from error
    if not found:
        raise MeasureError(f"no {prefix}_K lines in the run log")
    if sorted(found) != list(range(len(found))):
        raise MeasureError(f"{prefix}_K lines are not numbered 0..{len(found) - 1}: {sorted(found)}")
    return [found[k] for k in range(len(found))]


def static_errors(codes, vins):
    """Best-fit offset and the largest error left after removing it, both in LSB.

    The ideal code of an input v (V, differential) is v/LSB + 127.5: the middle of code c spans
    [(c-128) LSB, (c-127) LSB). The offset is the least-squares one (the mean error)."""
    if len(codes) != len(vins) or len(codes) < 2:
        raise MeasureError(f"{len(codes)} codes against {len(vins)} input levels")
    for code in codes:
        if not (0 <= code <= 255) or abs(code - round(code)) > 0.02:
            raise MeasureError(f"code {code} is not a whole number 0..255 (an output bit undecided?)")
    errors = [round(c) - (v / LSB + 127.5) for c, v in zip(codes, vins)]
    offset = sum(errors) / len(errors)
    return max(abs(e - offset) for e in errors), offset


def read_columns(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from error
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} names")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def edges(time, values, level, rising):
    """Times where values cross level upwards (rising) or downwards, by linear interpolation."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            found.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return found


def crossing_margins(time, latch, phase2, deadline, level, start, stop):
    """Margins (s) of one stage: for each phase 2 that begins within [start, stop], the time from the latched
    crossing to the next stage's sampling instant (the deadline signal's falling edge within that phase 2 or
    just after it). A phase 2 with no crossing counts from its own end, so it comes out negative."""
    rises, falls = edges(time, phase2, level, True), edges(time, phase2, level, False)
    crossings, samples = edges(time, latch, level, True), edges(time, deadline, level, False)
    margins = []
    for rise in (r for r in rises if start <= r <= stop):
        end = next((f for f in falls if f > rise), None)
        if end is None:
            raise MeasureError(f"phase 2 starting at {rise:.4g} s has no end in the record")
        sample = next((s for s in samples if rise < s <= end + 2e-9), None)
        if sample is None:
            raise MeasureError(f"no sampling instant of the next stage near the phase 2 ending at {end:.4g} s")
        cross = next((c for c in crossings if rise <= c <= end), end)
        margins.append(sample - cross)
    if not margins:
        raise MeasureError(f"no phase 2 starts between {start:.4g} and {stop:.4g} s")
    return margins


def value_at(time, values, at):
    """values at the instant `at`, by linear interpolation; the record must span it."""
    if not time or not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the record")
    i = next(i for i in range(len(time)) if time[i] >= at)
    if i == 0 or time[i] == time[i - 1]:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (at - time[i - 1]) / (time[i] - time[i - 1])


def stale_crossings(time, preset, crossing, level, start, stop):
    """Times (s) within [start, stop] at which the preset falls while the detector output is still high: a
    crossing flag left from before the ramp, which the crossing latch or the ramp's stop switches would take."""
    falls = [t for t in edges(time, preset, level, False) if start <= t <= stop]
    if not falls:
        raise MeasureError(f"no preset ends between {start:.4g} and {stop:.4g} s")
    return [t for t in falls if value_at(time, crossing, t) > level]


def phase2_timeline(time, clock, phase2, preset, crossing, latch, outp, outn, level, start, stop):
    """The steps of each phase 2 that begins within [start, stop], for a stage whose phase 2 starts on the clock's
    falling edge and ends on its rising edge (s and V): clock edge to p2, preset, output at the preset's end, ramp
    to the detector's output, detector output to the crossing latch, and the latch's margin to the phase end. A
    phase with no crossing has None in the steps after the preset."""
    ck_falls, ck_rises = edges(time, clock, level, False), edges(time, clock, level, True)
    p2_rises = [t for t in edges(time, phase2, level, True) if start <= t <= stop]
    pre_falls, zc_rises, xd_rises = (edges(time, v, level, r) for v, r in ((preset, False), (crossing, True), (latch, True)))
    steps = []
    for rise in p2_rises:
        edge = max((t for t in ck_falls if t <= rise), default=None)
        end = next((t for t in ck_rises if t > rise), None)
        pre = next((t for t in pre_falls if rise < t < (end or rise)), None)
        if edge is None or end is None or pre is None:
            raise MeasureError(f"phase 2 starting at {rise:.4g} s lacks its clock edges or its preset's end")
        zc = next((t for t in zc_rises if pre <= t < end + 2e-9), None)
        xd = next((t for t in xd_rises if pre <= t < end + 2e-9), None)
        start_v = value_at(time, outp, pre) - value_at(time, outn, pre)
        row = {"p2_start": rise, "clock_to_p2": rise - edge, "preset": pre - rise, "out_at_preset_end": start_v,
               "ramp": None, "rate": None, "detector_to_latch": None, "margin": (end - xd) if xd else None}
        if zc is not None:
            row["ramp"] = zc - pre
            row["rate"] = (value_at(time, outp, zc) - value_at(time, outn, zc) - start_v) / (zc - pre)
        if zc is not None and xd is not None:
            row["detector_to_latch"] = xd - zc
        steps.append(row)
    if not steps:
        raise MeasureError(f"no phase 2 starts between {start:.4g} and {stop:.4g} s")
    return steps


def least(values_by_name):
    """The smallest value and where it is, over {name: [values]}."""
    name, index, value = min(((n, i, v) for n, vs in values_by_name.items() for i, v in enumerate(vs)),
                             key=lambda item: item[2])
    if math.isnan(value):
        raise MeasureError(f"{name}[{index}] is not a number")
    return value, name, index


def residue_error_pct(residues, counts, vins, vrefs=None, full_scale=1.0):
    """Stage residue error after a best-fit offset, in % of the residue's full scale.

    Ideal residue = 4 vin - D Vref, with D = (comparator bits set) - 3 read from the stage's own comparators, so
    their offsets are not errors of the residue, and Vref the reference difference that the stage itself sees at
    each conversion (0.5 V where none is given). Returns (worst error %, fitted offset in V)."""
    vrefs = [0.5] * len(vins) if vrefs is None else vrefs
    if not (len(residues) == len(counts) == len(vins) == len(vrefs)) or len(vins) < 2:
        raise MeasureError(f"{len(residues)} residues, {len(counts)} counts, {len(vins)} inputs, {len(vrefs)} references")
    for vref in vrefs:
        if not 0.4 < vref < 0.6:
            raise MeasureError(f"reference difference {vref} V is not near 0.5 V")
    for count in counts:
        if not (0 <= count <= 6) or abs(count - round(count)) > 0.02:
            raise MeasureError(f"comparator count {count} is not a whole number 0..6")
    errors = [r - (4 * v - (round(n) - 3) * vref) for r, n, v, vref in zip(residues, counts, vins, vrefs)]
    offset = sum(errors) / len(errors)
    return 100 * max(abs(e - offset) for e in errors) / full_scale, offset


def sndr_db(codes, signal_bin):
    """SNDR (dB) of a coherent record: signal power in its bin against every other bin but DC, up to Nyquist."""
    n = len(codes)
    if n < 8 or n % 2 or not (0 < signal_bin < n // 2):
        raise MeasureError(f"a record of {n} codes cannot carry a signal in bin {signal_bin}")
    mean = sum(codes) / n
    power = []
    for k in range(n // 2 + 1):
        re_part = sum((c - mean) * math.cos(2 * math.pi * k * i / n) for i, c in enumerate(codes))
        im_part = sum((c - mean) * math.sin(2 * math.pi * k * i / n) for i, c in enumerate(codes))
        power.append(re_part * re_part + im_part * im_part)
    power[n // 2] /= 2  # the Nyquist bin has no mirror image
    signal = power[signal_bin]
    rest = sum(power[1:]) - signal
    if signal <= 0:
        raise MeasureError("no signal in its bin")
    if rest <= 0:
        return float("inf")
    return 10 * math.log10(signal / rest)


def settle_cycles(levels, share=0.95):
    """Start-up: the first clock cycle (counted from 1) from which the boosted gate's level at the end of each
    track phase stays at or above `share` of its steady level, the last cycle's."""
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} cycles are too few to tell a steady level")
    steady = levels[-1]
    if not steady > 0:
        raise MeasureError(f"steady level {steady} is not positive: the switch never boosted")
    first = len(levels)
    for k in range(len(levels) - 1, -1, -1):
        if levels[k] < share * steady:
            break
        first = k + 1
    if first > len(levels) - 2:
        raise MeasureError("the level has not settled before the record ends")
    return first


def run_post(name, figures):
    """The body of a bench's post script: the run folder is the argument or $SIGNOFF_DIR; figures(folder, log)
    returns the lines to print. Any missing or garbled input ends the script with a message and exit code 1."""
    import os
    import sys
    try:
        folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
        log_path = folder / "run.log"
        if not log_path.is_file():
            raise MeasureError(f"{log_path} is missing")
        for line in figures(folder, log_path.read_text(errors="replace")):
            print(line)
    except (MeasureError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def read_value(log_text, name):
    """The value of the last line 'NAME = value' of a run log (a failed measure leaves none or an empty one)."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)", log_text)
    if not found:
        raise MeasureError(f"no '{name} = ...' line in the run log")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise MeasureError(f"unreadable value of {name}: '{found[-1]}'") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def read_spectrum(path, column):
    """Frequency and one density column of a wrdata spectrum: frequencies rising and positive, densities finite
    and not negative."""
    columns = read_columns(path)
    if column not in columns:
        raise MeasureError(f"{path}: no column {column} among {sorted(columns)}")
    freq, density = columns[next(iter(columns))], columns[column]
    if not all(0 < a < b for a, b in zip(freq, freq[1:])):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    if not all(math.isfinite(x) and x >= 0 for x in density):
        raise MeasureError(f"{path}: {column} holds a negative or non-finite density")
    return freq, density


def integral(x, y):
    """Trapezoidal integral of y over x."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError(f"{len(x)} abscissae against {len(y)} values")
    return sum((x[i + 1] - x[i]) * (y[i] + y[i + 1]) / 2 for i in range(len(x) - 1))


def rms_from_density(freq, density):
    """RMS (V or A) of a noise density (per root hertz) over the record's frequencies."""
    return math.sqrt(integral(freq, [d * d for d in density]))


def noise_bandwidth(freq, gain):
    """Equivalent noise bandwidth (Hz) of a transfer magnitude, against its value at the lowest frequency."""
    reference = gain[0]
    if not reference > 0:
        raise MeasureError(f"gain {reference} at {freq[0]:.3g} Hz: no transfer to normalise by")
    return integral(freq, [(g / reference) ** 2 for g in gain])


def input_referred_rms(freq, output_density, gain):
    """Input-referred RMS: the output noise integrated over the record, divided by the gain at its lowest
    frequency. The transfer and the noise must share one frequency grid."""
    if len(freq) != len(gain):
        raise MeasureError(f"{len(freq)} noise points against {len(gain)} gain points")
    if not gain[0] > 0:
        raise MeasureError(f"gain {gain[0]} at {freq[0]:.3g} Hz: no transfer to normalise by")
    return rms_from_density(freq, output_density) / gain[0]


def charge_rms(freq, current_density, window):
    """RMS charge (C) that a current noise (A per root hertz) carries in a window of `window` seconds:
    S_i(f) weighted by |sin(pi f T)/(pi f)|^2; for white noise this is sqrt(S_i T / 2). Above f T = 2 the
    weight's sine is replaced by its mean, because a log grid no longer resolves its periods there."""
    if not window > 0:
        raise MeasureError(f"window {window} s is not positive")
    weighted = []
    for f, d in zip(freq, current_density):
        share = math.sin(math.pi * f * window) ** 2 if f * window < 2 else 0.5
        weighted.append(d * d * share / (math.pi * f) ** 2)
    return math.sqrt(integral(freq, weighted))


def enob(codes, signal_bin):
    """ENOB of a coherent record from its SNDR: (SNDR - 1.76 dB) / 6.02 dB, the signal in its bin."""
    return (sndr_fft_db(codes, signal_bin) - 1.76) / 6.02


def sndr_fft_db(codes, signal_bin):
    """sndr_db by FFT, for long records: the same definition (every bin but DC and the signal's is error)."""
    import numpy

    n = len(codes)
    if n < 8 or n % 2 or not (0 < signal_bin < n // 2):
        raise MeasureError(f"a record of {n} codes cannot carry a signal in bin {signal_bin}")
    record = numpy.asarray(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    power[n // 2] /= 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in its bin")
    if rest <= 0:
        return float("inf")
    return float(10 * numpy.log10(signal / rest))
