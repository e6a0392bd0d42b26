import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from summary import BenchError, read_counts  # noqa: E402


def test_reads_counts():
    text = "failure: 10.0 ns: ramp\nconversions = 1164\nfailures = 3\n- Verilog $finish\n"
    assert read_counts(text, ["conversions", "failures"]) == {"conversions": 1164, "failures": 3}


def test_ignores_other_names():
    assert read_counts("checks = 75\nunknown_outputs = 0\n", ["unknown_outputs"]) == {"unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    "conversions = 12\n",
    "conversions = 12\nfailures = x\n",
    "conversions = 12\nfailures = -1\n",
    "conversions = 12\nfailures = 2.5\n",
    "conversions = 12\nfailures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(BenchError):
        read_counts(text, ["conversions", "failures"])
