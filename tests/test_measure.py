"""Tests of the benches' measurement code (benches/measure.py): known answers, both orders where a worst is
picked, and missing or garbled inputs, which must fail."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure as m  # noqa: E402


def ideal_codes(vins, offset=0.0, gain=1.0):
    return [min(255, max(0, math.floor(gain * v / m.LSB + 128 + offset))) for v in vins]


LEVELS = [-0.475 + k * 0.95 / 15 for k in range(16)]


def test_ideal_quantizer_is_within_half_an_lsb():
    worst, offset = m.static_errors(ideal_codes(LEVELS), LEVELS)
    assert worst <= 0.5 + 1e-9
    assert abs(offset) < 0.3


def test_offset_is_reported_and_removed():
    worst, offset = m.static_errors(ideal_codes(LEVELS, offset=3), LEVELS)
    assert offset == pytest.approx(3, abs=0.3)
    assert worst <= 0.5 + 1e-9
    worst, offset = m.static_errors(ideal_codes(LEVELS, offset=-5), LEVELS)
    assert offset == pytest.approx(-5, abs=0.3)


def test_gain_error_of_two_is_caught():
    worst, _ = m.static_errors(ideal_codes(LEVELS, gain=0.5), LEVELS)
    assert worst > 50


def test_swapped_input_sign_is_caught():
    worst, _ = m.static_errors(ideal_codes([-v for v in LEVELS]), LEVELS)
    assert worst > 100


def test_one_wrong_code_sets_the_worst_in_either_position():
    for place in (0, 15):
        codes = ideal_codes(LEVELS)
        codes[place] += 6
        worst, _ = m.static_errors(codes, LEVELS)
        assert 5 < worst < 7


def test_codes_that_are_not_whole_or_out_of_range_fail():
    codes = ideal_codes(LEVELS)
    codes[3] = codes[3] + 0.5
    with pytest.raises(m.MeasureError):
        m.static_errors(codes, LEVELS)
    with pytest.raises(m.MeasureError):
        m.static_errors([300] * 16, LEVELS)
    with pytest.raises(m.MeasureError):
        m.static_errors(ideal_codes(LEVELS)[:15], LEVELS)


def test_read_figures_known_answer_and_failures():
    log = "c_0 = 1.200000e+01\nvin_0 = -0.4\nc_1                  =  1.300000e+01\n"
    assert m.read_figures(log, "c") == [12.0, 13.0]
    with pytest.raises(m.MeasureError):
        m.read_figures("nothing here", "c")
    with pytest.raises(m.MeasureError):
        m.read_figures("c_0 = 1\nc_2 = 3\n", "c")
    with pytest.raises(m.MeasureError):
        m.read_figures("c_0 = 1.2.3\n", "c")


def square(time, rise, fall, high=1.2):
    return [high if rise <= t < fall else 0.0 for t in time]


def test_crossing_margin_known_answer_and_edge_sense():
    time = [i * 0.01e-9 for i in range(4001)]           # 0 .. 40 ns
    phase2 = square(time, 10e-9, 22.4e-9)
    latch = square(time, 16e-9, 22.6e-9)                 # crossing at 16 ns
    deadline = [1.2 - v for v in square(time, 22e-9, 30e-9)]   # falls at 22 ns, rises at 30 ns
    margins = m.crossing_margins(time, latch, phase2, deadline, 0.6, 5e-9, 20e-9)
    assert len(margins) == 1
    assert margins[0] == pytest.approx(6e-9, abs=0.02e-9)


def test_phase_without_a_crossing_is_negative():
    time = [i * 0.01e-9 for i in range(4001)]
    phase2 = square(time, 10e-9, 22.4e-9)
    latch = [0.0] * len(time)
    deadline = [1.2 - v for v in square(time, 22e-9, 30e-9)]
    margins = m.crossing_margins(time, latch, phase2, deadline, 0.6, 5e-9, 20e-9)
    assert margins[0] < 0


def test_missing_sampling_instant_fails():
    time = [i * 0.01e-9 for i in range(4001)]
    phase2 = square(time, 10e-9, 22.4e-9)
    latch = square(time, 16e-9, 22.6e-9)
    with pytest.raises(m.MeasureError):
        m.crossing_margins(time, latch, phase2, [1.2] * len(time), 0.6, 5e-9, 20e-9)
    with pytest.raises(m.MeasureError):
        m.crossing_margins(time, latch, [0.0] * len(time), phase2, 0.6, 5e-9, 20e-9)


def test_least_in_both_orders():
    assert m.least({"a": [3.0, 1.0], "b": [2.0]})[:3] == (1.0, "a", 1)
    assert m.least({"b": [2.0], "a": [1.0, 3.0]})[:3] == (1.0, "a", 0)
    with pytest.raises(m.MeasureError):
        m.least({"a": [float("nan")]})


def test_read_columns(tmp_path):
    good = tmp_path / "w.txt"
    good.write_text("time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1 0\n")
    cols = m.read_columns(good)
    assert cols["v(a)"] == [0, 0.5, 1]
    with pytest.raises(m.MeasureError):
        m.read_columns(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 0 5\n1e-9 1\n2e-9 1\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(short)


RES_LEVELS = [-0.3, -0.1, 0.0, 0.07, 0.2, 0.45]


def ideal_counts(vins):
    return [sum(v > t for t in (-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125)) for v in vins]


def test_ideal_residue_has_no_error_and_offset_is_removed():
    counts = ideal_counts(RES_LEVELS)
    res = [4 * v - (n - 3) * 0.5 - 0.14 for v, n in zip(RES_LEVELS, counts)]
    worst, offset = m.residue_error_pct(res, counts, RES_LEVELS)
    assert worst == pytest.approx(0, abs=1e-9)
    assert offset == pytest.approx(-0.14)


def test_residue_gain_of_two_and_swapped_reference_sign_are_caught():
    counts = ideal_counts(RES_LEVELS)
    half_gain = [2 * v - (n - 3) * 0.5 for v, n in zip(RES_LEVELS, counts)]
    assert m.residue_error_pct(half_gain, counts, RES_LEVELS)[0] > 20
    swapped = [4 * v + (n - 3) * 0.5 for v, n in zip(RES_LEVELS, counts)]
    assert m.residue_error_pct(swapped, counts, RES_LEVELS)[0] > 20


def test_one_residue_error_found_in_either_position():
    counts = ideal_counts(RES_LEVELS)
    for place in (0, len(RES_LEVELS) - 1):
        res = [4 * v - (n - 3) * 0.5 for v, n in zip(RES_LEVELS, counts)]
        res[place] += 0.012
        worst, _ = m.residue_error_pct(res, counts, RES_LEVELS)
        assert 0.9 < worst < 1.2


def test_residue_uses_the_reference_the_stage_sees():
    counts = ideal_counts(RES_LEVELS)
    vref = 0.4975
    res = [4 * v - (n - 3) * vref for v, n in zip(RES_LEVELS, counts)]
    assert m.residue_error_pct(res, counts, RES_LEVELS, [vref] * len(RES_LEVELS))[0] == pytest.approx(0, abs=1e-9)
    assert m.residue_error_pct(res, counts, RES_LEVELS)[0] > 0.5     # judged against 0.5 V it reads a DAC error
    with pytest.raises(m.MeasureError):
        m.residue_error_pct(res, counts, RES_LEVELS, [0.05] * len(RES_LEVELS))


def test_residue_inputs_that_do_not_fit_fail():
    with pytest.raises(m.MeasureError):
        m.residue_error_pct([0.1, 0.2], [3, 3], [0.0])
    with pytest.raises(m.MeasureError):
        m.residue_error_pct([0.1, 0.2], [3, 2.5], [0.0, 0.1])
    with pytest.raises(m.MeasureError):
        m.residue_error_pct([0.1, 0.2], [3, 7], [0.0, 0.1])


def quantized_sine(bits, n=64, signal_bin=29, amplitude=0.98):
    full = 2 ** bits
    return [min(full - 1, max(0, math.floor(full / 2 + amplitude * full / 2 * math.sin(2 * math.pi * signal_bin * i / n + 0.3))))
            for i in range(n)]


def test_sndr_of_ideal_quantizers_known_answer():
    eight = m.sndr_db(quantized_sine(8), 29)
    seven = m.sndr_db(quantized_sine(7), 29)
    assert 46 < eight < 54          # 6.02 * 8 + 1.76 = 49.9 dB, within the spread of a 64-point record
    assert 3 < eight - seven < 9    # one bit less costs about 6 dB


def test_sndr_wrong_bin_and_bad_records_fail_or_read_low():
    assert m.sndr_db(quantized_sine(8), 13) < 0
    with pytest.raises(m.MeasureError):
        m.sndr_db(quantized_sine(8)[:63], 29)
    with pytest.raises(m.MeasureError):
        m.sndr_db([128] * 64, 29)


def test_settle_cycles_known_answers():
    assert m.settle_cycles([0.5, 0.9, 1.18, 1.2, 1.2, 1.2, 1.2, 1.2]) == 3
    assert m.settle_cycles([1.2, 1.2, 1.2, 1.2]) == 1
    # a dip after settling restarts the count
    assert m.settle_cycles([1.2, 1.0, 1.2, 1.2, 1.2, 1.2]) == 3


def test_settle_cycles_fails_without_a_steady_level():
    with pytest.raises(m.MeasureError):
        m.settle_cycles([0.1, 0.4, 0.8, 1.2])
    with pytest.raises(m.MeasureError):
        m.settle_cycles([0.0, 0.0, 0.0, 0.0])
    with pytest.raises(m.MeasureError):
        m.settle_cycles([1.0, 1.0])


BOLTZMANN = 1.380649e-23


def log_grid(start, stop, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def rc_output_noise(resistance, capacitance, temperature, freq):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return [math.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (f / corner) ** 2)) for f in freq]


def test_rc_lowpass_integrates_to_kt_over_c():
    resistance, capacitance, temperature = 2e3, 0.5e-12, 378.15
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = log_grid(corner / 1e4, corner * 1e4)
    rms = m.rms_from_density(freq, rc_output_noise(resistance, capacitance, temperature, freq))
    assert rms == pytest.approx(math.sqrt(BOLTZMANN * temperature / capacitance), rel=0.01)
    # stopping at the corner, or at half the record, reads clearly low
    upto = [f for f in freq if f <= corner]
    assert m.rms_from_density(upto, rc_output_noise(resistance, capacitance, temperature, upto)) < 0.8 * rms


def test_rc_noise_bandwidth_and_input_referral():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = log_grid(corner / 1e4, corner * 1e4)
    gain = [10 / math.sqrt(1 + (f / corner) ** 2) for f in freq]
    assert m.noise_bandwidth(freq, gain) == pytest.approx(math.pi / 2 * corner, rel=0.01)
    # white input noise through the gain: input-referred RMS is the density over the noise bandwidth
    density = 5e-9
    out = [density * g for g in gain]
    expected = density * math.sqrt(math.pi / 2 * corner)
    assert m.input_referred_rms(freq, out, gain) == pytest.approx(expected, rel=0.01)
    assert m.input_referred_rms(freq, out, [2 * g for g in gain]) == pytest.approx(expected / 2, rel=0.01)
    with pytest.raises(m.MeasureError):
        m.input_referred_rms(freq, out, gain[:-1])
    with pytest.raises(m.MeasureError):
        m.noise_bandwidth(freq, [0.0] * len(freq))


def test_charge_in_a_window_known_answer():
    window, density = 0.4e-9, 3e-12
    freq = log_grid(1e4, 1e12)
    rms = m.charge_rms(freq, [density] * len(freq), window)
    assert rms == pytest.approx(math.sqrt(density ** 2 * window / 2), rel=0.02)
    assert m.charge_rms(freq, [density] * len(freq), 2 * window) == pytest.approx(rms * math.sqrt(2), rel=0.02)
    with pytest.raises(m.MeasureError):
        m.charge_rms(freq, [density] * len(freq), 0)


def test_spectrum_files_missing_or_garbled_fail(tmp_path):
    good = tmp_path / "s.txt"
    good.write_text("frequency onoise_spectrum\n1e3 1e-8\n1e4 1e-8\n1e5 0.5e-8\n")
    freq, density = m.read_spectrum(good, "onoise_spectrum")
    assert freq == [1e3, 1e4, 1e5] and density[2] == 0.5e-8
    with pytest.raises(m.MeasureError):
        m.read_spectrum(tmp_path / "absent.txt", "onoise_spectrum")
    with pytest.raises(m.MeasureError):
        m.read_spectrum(good, "inoise_spectrum")
    for name, text in (("garbled", "frequency onoise_spectrum\n1e3 1e-8\n1e4 nan?\n1e5 1e-8\n"),
                       ("falling", "frequency onoise_spectrum\n1e5 1e-8\n1e4 1e-8\n1e3 1e-8\n"),
                       ("negative", "frequency onoise_spectrum\n1e3 1e-8\n1e4 -1e-8\n1e5 1e-8\n"),
                       ("cut", "frequency onoise_spectrum\n1e3 1e-8\n1e4\n1e5 1e-8\n"),
                       ("empty", "")):
        bad = tmp_path / f"{name}.txt"
        bad.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_spectrum(bad, "onoise_spectrum")


def test_read_value_known_answer_and_failures():
    assert m.read_value("td_s = 3.1e-10\nx = 1\n", "td_s") == 3.1e-10
    with pytest.raises(m.MeasureError):
        m.read_value("td_s = \n", "td_s")
    with pytest.raises(m.MeasureError):
        m.read_value("nothing\n", "td_s")


def test_value_at_interpolates_and_fails_outside():
    time, values = [0.0, 1e-9, 2e-9], [0.0, 1.0, 3.0]
    assert m.value_at(time, values, 1.5e-9) == pytest.approx(2.0)
    assert m.value_at(time, values, 0.0) == 0.0
    with pytest.raises(m.MeasureError):
        m.value_at(time, values, 2.5e-9)


def test_stale_crossing_found_only_where_zc_outlasts_the_preset():
    time = [i * 0.01e-9 for i in range(6001)]            # 0 .. 60 ns
    preset = [1.2 if (t % 25e-9) < 3e-9 else 0.0 for t in time]      # falls at 3 ns and 28 ns
    crossing = square(time, 27.5e-9, 40e-9)              # high across the second preset's end only
    stale = m.stale_crossings(time, preset, crossing, 0.6, 0.0, 55e-9)
    assert len(stale) == 1 and stale[0] == pytest.approx(28e-9, abs=0.02e-9)
    early = square(time, 2.5e-9, 2.9e-9)                 # a pulse that ends before the preset does
    assert m.stale_crossings(time, preset, early, 0.6, 0.0, 55e-9) == []
    with pytest.raises(m.MeasureError):
        m.stale_crossings(time, [0.0] * len(time), crossing, 0.6, 0.0, 55e-9)


def test_phase2_timeline_known_answer():
    time = [i * 0.01e-9 for i in range(5001)]            # 0 .. 50 ns
    clock = [1.2 if (t % 25e-9) < 12.5e-9 else 0.0 for t in time]    # falls at 12.5 ns, rises at 25 ns
    phase2 = square(time, 13.5e-9, 25.7e-9)              # 1 ns after the falling edge
    preset = [1.2 if t < 15.5e-9 or t > 26e-9 else 0.0 for t in time]   # preset 2 ns
    crossing = square(time, 21.5e-9, 25.8e-9)            # ramp 6 ns
    latch = square(time, 21.9e-9, 26e-9)                 # latch 0.4 ns after zc, 3.1 ns before the edge
    outp = [0.0 if t < 15.5e-9 else 0.1e9 * (t - 15.5e-9) for t in time]   # 0.1 V/ns a side from the preset's end
    outn = [1.2 - v for v in outp]
    steps = m.phase2_timeline(time, clock, phase2, preset, crossing, latch, outp, outn, 0.6, 10e-9, 20e-9)
    assert len(steps) == 1
    row = steps[0]
    assert row["clock_to_p2"] == pytest.approx(1e-9, abs=0.02e-9)
    assert row["preset"] == pytest.approx(2e-9, abs=0.02e-9)
    assert row["out_at_preset_end"] == pytest.approx(-1.2, abs=0.01)
    assert row["ramp"] == pytest.approx(6e-9, abs=0.02e-9)
    assert row["rate"] == pytest.approx(0.2e9, rel=0.01)
    assert row["detector_to_latch"] == pytest.approx(0.4e-9, abs=0.02e-9)
    assert row["margin"] == pytest.approx(3.1e-9, abs=0.02e-9)
    never = m.phase2_timeline(time, clock, phase2, preset, [0.0] * len(time), [0.0] * len(time), outp, outn, 0.6,
                              10e-9, 20e-9)[0]
    assert never["margin"] is None and never["ramp"] is None
    with pytest.raises(m.MeasureError):
        m.phase2_timeline(time, clock, phase2, [1.2] * len(time), crossing, latch, outp, outn, 0.6, 10e-9, 20e-9)
