"""The model records' code-density INL and DNL (benches/linearity.py): an ideal quantizer reads flat, a code taken
out reads as its missing code with its neighbour twice as wide, and a sine that misses a rail fails."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity  # noqa: E402
from measure import LSB, MeasureError  # noqa: E402

POINTS, BIN, AMPLITUDE = 65536, 32767, 0.53


def sine_codes(amplitude=AMPLITUDE, transfer=lambda v: math.floor(v / LSB) + 128):
    return [min(255, max(0, transfer(amplitude * math.sin(2 * math.pi * BIN * n / POINTS)))) for n in range(POINTS)]


def test_ideal_quantizer_reads_flat():
    inl, dnl, missing, offset = linearity.linearity(sine_codes(), AMPLITUDE)
    assert max(abs(x) for x in inl) < 0.1
    assert max(abs(x) for x in dnl) < 0.1
    assert missing == []
    assert abs(offset) < 0.1


def test_a_missing_code_and_its_wide_neighbour():
    # code 100 never comes out: its inputs read 101, so DNL is -1 at 100 and +1 at 101
    codes = [101 if c == 100 else c for c in sine_codes()]
    inl, dnl, missing, _ = linearity.linearity(codes, AMPLITUDE)
    assert missing == [100]
    assert dnl[99] == pytest.approx(-1, abs=0.1)
    assert dnl[100] == pytest.approx(1, abs=0.1)


def test_an_offset_of_two_lsb_is_removed_from_the_inl():
    inl, _, _, offset = linearity.linearity(sine_codes(transfer=lambda v: math.floor(v / LSB + 2) + 128), AMPLITUDE)
    assert offset == pytest.approx(-2, abs=0.1)
    assert max(abs(x) for x in inl) < 0.1


def test_a_sine_inside_the_range_fails():
    with pytest.raises(MeasureError):
        linearity.linearity(sine_codes(amplitude=0.45), 0.45)
