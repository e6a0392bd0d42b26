import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum  # noqa: E402

SAMPLES = 4096
CYCLES = 1967


def tone(amplitude, cycles, phase=0.3, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


# KNOWN ANSWERS

def test_second_tone_sets_both_figures():
    found = spectrum.analyse(tone(1.0, CYCLES) + tone(1e-3, 333), CYCLES)
    assert found["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert found["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert found["spur_bin"] == 333


def test_ten_bit_quantiser_at_minus_one_dbfs():
    codes = np.floor(512 + 512 * tone(10 ** (-1 / 20), CYCLES))
    found = spectrum.analyse(codes, CYCLES)
    assert found["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.2)


def test_offset_does_not_count():
    found = spectrum.analyse(5.0 + tone(1.0, CYCLES) + tone(1e-3, 333), CYCLES)
    assert found["sndr_db"] == pytest.approx(60.0, abs=0.01)


def test_nyquist_bin_counts_once():
    # A tone at Nyquist has no mirror image, so its power is its amplitude squared, not half of it
    nyquist = 1e-3 * np.cos(np.pi * np.arange(SAMPLES))
    found = spectrum.analyse(tone(1.0, CYCLES) + nyquist, CYCLES)
    assert found["sndr_db"] == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)


def test_noise_adds_to_spurs():
    record = tone(1.0, CYCLES) + tone(1e-3, 333) + tone(1e-3, 1001)
    found = spectrum.analyse(record, CYCLES)
    assert found["sndr_db"] == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)
    assert found["sfdr_db"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("low, high, spur", [(3e-4, 1e-4, 333), (1e-4, 3e-4, 1501)])
def test_largest_spur_in_either_order(low, high, spur):
    found = spectrum.analyse(tone(1.0, CYCLES) + tone(low, 333) + tone(high, 1501), CYCLES)
    assert found["sfdr_db"] == pytest.approx(-20 * math.log10(3e-4), abs=0.01)
    assert found["spur_bin"] == spur


# WRONG BIN OR LEAKAGE

def test_wrong_signal_bin_fails():
    with pytest.raises(spectrum.SpectrumError, match="largest tone"):
        spectrum.analyse(tone(1.0, CYCLES) + tone(1e-3, 333), CYCLES + 2)


def test_sine_between_bins_fails():
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.analyse(tone(1.0, CYCLES + 0.3), CYCLES)


def test_cycles_sharing_a_factor_fail():
    with pytest.raises(spectrum.SpectrumError, match="factor"):
        spectrum.analyse(tone(1.0, 1024) + tone(1e-3, 333), 1024)


# GARBLED RECORDS

@pytest.mark.parametrize("record", [
    tone(1.0, 11, samples=100),
    [],
    np.full(SAMPLES, 7.0),
])
def test_short_or_empty_record_fails(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record, 11)


def test_value_not_finite_fails():
    record = tone(1.0, CYCLES)
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="finite"):
        spectrum.analyse(record, CYCLES)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("512\n513\n51x\n")
    with pytest.raises(spectrum.SpectrumError, match=":3:"):
        spectrum.read_record(path)


def test_command_prints_figures(tmp_path, capsys, monkeypatch):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{value:.12g}\n" for value in tone(1.0, CYCLES) + tone(1e-3, 333)))
    monkeypatch.setattr(sys, "argv", ["spectrum.py", str(path), "--cycles", str(CYCLES)])
    assert spectrum.main() == 0
    assert "sndr_db = 60.000" in capsys.readouterr().out


def test_command_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["spectrum.py", str(tmp_path / "none.txt"), "--cycles", "11"])
    assert spectrum.main() == 1
