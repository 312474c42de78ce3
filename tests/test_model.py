"""Tests of the real-number model (model/, built by make model) and of the model bench's readers
(benches/model_run.py): known answers from ideal and deliberately disturbed parameters, and parameter files that
must stop the model."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_run  # noqa: E402
import sine64_run  # noqa: E402
from measure import LSB, MeasureError, enob, sndr_db, sndr_fft_db  # noqa: E402

THRESHOLDS = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]
RATE = 0.3   # V/ns, flat over the table


def ideal_parameters(delay=0.0):
    """Exact thresholds and capacitor ratios, no offset unit, a flat ramp and a fixed detector delay."""
    values = {"vdd": 1.2, "temp": 27, "seed": 1, "vrefp": 0.85, "vrefn": 0.35, "vcm": 0.6, "t0": 1.5,
              "t_end": 0.3}
    for stage in (1, 2, 3):
        for k, threshold in enumerate(THRESHOLDS, 1):
            values[f"trip_s{stage}_{k}"] = threshold
        for side in "pn":
            for unit in range(1, 7):
                values[f"c{stage}{side}_h{unit}"] = 62.5e-15
            values[f"c{stage}{side}_f"] = 125e-15
            values[f"c{stage}{side}_off"] = 0.0
    for k, threshold in enumerate([-0.25, 0.0, 0.25], 1):
        values[f"trip_f_{k}"] = threshold
    levels = [-0.5 + 0.1 * k for k in range(13)]
    values["rate_points"] = len(levels)
    for k, level in enumerate(levels, 1):
        values[f"level_{k}"] = level
        values[f"rate_{k}"] = RATE
    values["cross_points"] = 2
    for m, cross in enumerate([-0.3, 0.4], 1):
        values[f"cross_{m}"] = cross
        values[f"slope_{m}"] = RATE * 0.23 * (1 + 0.01 * m)
        values[f"delay_{m}"] = delay
    return values


def run_model(tmp_path, values, points=4096, signal_bin=2047, amplitude=0.4717, rate=40e6, noise=False):
    params = tmp_path / "params.txt"
    model_run.write_parameters(params, values)
    return model_run.model_codes(params, tmp_path / "codes.txt", rate, points, signal_bin, amplitude, noise)


def sine(points=4096, signal_bin=2047, amplitude=0.4717):
    return [amplitude * math.sin(2 * math.pi * signal_bin * n / points) for n in range(points)]


def test_ideal_parameters_give_the_ideal_quantizer(tmp_path):
    codes, _ = run_model(tmp_path, ideal_parameters())
    ideal = [min(255, max(0, math.floor(v / LSB) + 128)) for v in sine()]
    assert enob(codes, 2047) == pytest.approx(enob(ideal, 2047), abs=0.05)
    assert enob(ideal, 2047) == pytest.approx(7.94, abs=0.03)


def test_comparator_offset_beyond_the_redundancy_leaves_its_missing_codes(tmp_path):
    # stage 1's +62.5 mV comparator 100 mV high: inputs up to 162.5 mV keep D1 = 0 and their residue, up to
    # 0.65 V, clips the back end at 31 steps above 128, and the next code after the trip is 160 + 9
    values = ideal_parameters()
    values["trip_s1_4"] = 0.1625
    codes, _ = run_model(tmp_path, values)
    missing = sorted(set(range(20, 236)) - set(codes))
    assert missing == list(range(160, 169))


def test_doubled_ramp_delay_moves_the_offset_by_its_overshoot(tmp_path):
    # each stage's residue rises by rate x delay; referred to the output code that is 64 + 16 + 4 = 84 times it
    single, _ = run_model(tmp_path, ideal_parameters(delay=0.1))
    double, _ = run_model(tmp_path, ideal_parameters(delay=0.2))
    shift = (sum(double) - sum(single)) / len(single)
    assert shift == pytest.approx(84 * RATE * 0.1, abs=0.15)


def test_ramp_frozen_at_the_phase_end_cuts_the_top_codes(tmp_path):
    # a ramp of a tenth of the rate cannot reach the upper residues within phase 2 at 60 MS/s
    values = ideal_parameters()
    for k in range(1, values["rate_points"] + 1):
        values[f"rate_{k}"] = RATE / 10
    codes, margin = run_model(tmp_path, values, rate=60e6)
    assert margin < 0
    assert max(codes) < 250


def test_noise_is_seeded(tmp_path):
    first, _ = run_model(tmp_path, ideal_parameters(), noise=True)
    again, _ = run_model(tmp_path, ideal_parameters(), noise=True)
    other = dict(ideal_parameters(), seed=2)
    third, _ = run_model(tmp_path, other, noise=True)
    assert first == again
    assert first != third


@pytest.mark.parametrize("damage", ["missing", "garbled", "dropped"])
def test_damaged_parameter_file_stops_the_model(tmp_path, damage):
    params = tmp_path / "params.txt"
    model_run.write_parameters(params, ideal_parameters())
    if damage == "missing":
        params.unlink()
    elif damage == "garbled":
        params.write_text(params.read_text().replace("trip_s2_3 -0.0625", "trip_s2_3 -0.0625x"))
    else:
        params.write_text("".join(line for line in params.read_text().splitlines(True)
                                  if not line.startswith("c3n_f ")))
    with pytest.raises(MeasureError):
        model_run.model_codes(params, tmp_path / "codes.txt", 40e6, 64, 29, 0.45, False)


def test_fft_sndr_agrees_with_the_dft_one():
    codes = [min(255, max(0, math.floor(v / LSB) + 128)) for v in sine(64, 29, 0.45)]
    assert sndr_fft_db(codes, 29) == pytest.approx(sndr_db(codes, 29), abs=1e-6)
    # an ideal 8-bit quantizer at -0.9 dBFS: 6.02 x 8 + 1.76 - 0.9 dB
    assert sndr_fft_db(codes, 29) == pytest.approx(49.0, abs=1.0)


def test_block_figures_are_read_and_checked():
    log = "c1p_h1 = 6.25e-14\nlevel_1 =  -5.000000e-01\nrate_1 = 0.3\nrate_2 = 0.31\nnote = some text\n"
    found = model_run.figures(log)
    assert found["c1p_h1"] == pytest.approx(6.25e-14)
    assert found["level_1"] == pytest.approx(-0.5)
    assert "note" not in found
    assert model_run.numbered(found, "rate", "ramp") == 2
    with pytest.raises(MeasureError):
        model_run.numbered({"rate_1": 1, "rate_3": 2}, "rate", "ramp")
    with pytest.raises(MeasureError):
        model_run.table(found, ["c1p_h1", "c1p_h2"], "caps")
    with pytest.raises(MeasureError):
        model_run.figures("trip_s1_1 = nan\n")


def test_sine64_reads_its_64_codes_and_fails_on_a_short_record():
    codes = [math.floor(128 + 120 * math.sin(2 * math.pi * 29 * i / 64 + 0.3)) for i in range(64)]
    log = "".join(f"c_{k} = {c}\n" for k, c in enumerate(codes))
    assert sine64_run.codes_from_log(log) == codes
    assert 44 < sndr_db(sine64_run.codes_from_log(log), 29) < 54
    with pytest.raises(MeasureError):
        sine64_run.codes_from_log("".join(f"c_{k} = {c}\n" for k, c in enumerate(codes[:60])))


def test_ktc_noise_has_its_known_size(tmp_path):
    # at a temperature where sqrt(2kT/C) with 0.5 pF a side is 1 LSB, stages 2 and 3 adding 1/16 and 1/256 of that
    # power: noise of 1.03 LSB rms with the quantizer's 0.29, against a signal of 0.4717 V peak
    values = ideal_parameters()
    values["temp"] = LSB ** 2 * 0.5e-12 / (2 * 1.380649e-23) - 273.15
    codes, _ = run_model(tmp_path, values, noise=True)
    noise = math.sqrt((1 + 1 / 16 + 1 / 256) + 1 / 12)
    expected = 20 * math.log10(0.4717 / math.sqrt(2) / LSB / noise)
    assert sndr_fft_db(codes, 2047) == pytest.approx(expected, abs=0.6)
