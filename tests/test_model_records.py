import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import model_records  # noqa: E402


def ramp(counts):
    return np.repeat(np.arange(len(counts)), counts)


def test_even_ramp_is_linear():
    counts, dnl, inl = model_records.transfer(ramp(np.full(1024, 64)))
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)
    assert len(dnl) == len(inl) == 1022


@pytest.mark.parametrize("wide, narrow", [(300, 301), (301, 300)])
def test_wide_and_missing_code_in_either_order(wide, narrow):
    counts = np.full(1024, 64)
    counts[wide] = 128
    counts[narrow] = 0
    _, dnl, inl = model_records.transfer(ramp(counts))
    assert dnl[wide - 1] == pytest.approx(1.0) and dnl[narrow - 1] == pytest.approx(-1.0)
    assert dnl.max() == pytest.approx(1.0) and dnl.min() == pytest.approx(-1.0)

    # Only the edge between the two codes moves: one LSB late after the wide code, early after the missing one
    assert inl[300] == pytest.approx(1.0 if wide < narrow else -1.0)
    assert np.abs(inl).max() == pytest.approx(1.0)


def test_bow_gives_end_point_inl():
    codes = np.arange(1024)
    widths = 64 * (1 + 0.2 * np.sin(np.pi * codes / 1023))
    counts = np.round(widths).astype(int)
    counts[0] = counts[-1] = 64
    _, dnl, inl = model_records.transfer(ramp(counts))
    # Widths 1 + 0.2 sin(x) over x = 0 to pi bow the edges by 0.2 (0.211 / (1 + 0.4 / pi)) 1023 / pi
    assert inl[0] == pytest.approx(0.0)
    assert np.abs(inl).max() == pytest.approx(12.2, abs=0.3)
    assert dnl.max() == pytest.approx(0.2 * (1 - 2 / np.pi) / (1 + 0.4 / np.pi), abs=0.02)


def test_too_few_samples_fail():
    with pytest.raises(model.BenchError, match="fewer than 64"):
        model_records.transfer(ramp(np.full(1024, 63)))


def test_ramp_short_of_an_end_fails():
    counts = np.full(1024, 64)
    counts[0] = 0
    with pytest.raises(model.BenchError, match="end codes"):
        model_records.transfer(ramp(counts))


def test_code_beyond_ten_bits_fails():
    with pytest.raises(model.BenchError, match="10 bits"):
        model_records.transfer(np.append(ramp(np.full(1024, 64)), 1024))


def test_typical_corner_from_the_limits():
    corner = model_records.typical_corner()
    assert corner["fclk"] == 25e6 and corner["refp"] - corner["refn"] == pytest.approx(1.0)
