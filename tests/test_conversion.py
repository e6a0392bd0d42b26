import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import conversion  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    return path


# READING

def test_reads_columns():
    columns = conversion.read_data(CASES / "conversion_two_codes.data")
    assert columns["time"][1] == pytest.approx(1e-8)
    assert columns["v(code0)"][1] == pytest.approx(1.8)


@pytest.mark.parametrize("text", [
    "",
    "v(done) v(code0)\n0 1\n",
    " time v(done)\n 0 0\n 1e-9 0 1.8\n",
    " time v(done)\n 0 0\n 1e-9 abc\n",
    " time v(done)\n 0 0\n",
])
def test_garbled_data_fails(tmp_path, text):
    with pytest.raises(conversion.BenchError):
        conversion.read_data(write(tmp_path, text))


# DECODING

def test_codes_at_done_pulses():
    columns = conversion.read_data(CASES / "conversion_two_codes.data")
    codes = [code for _, code in conversion.output_codes(columns, 1.8)]
    assert codes == [0b0000000101, 0b1111101000]


def test_undecided_bit_fails(tmp_path):
    text = (CASES / "conversion_two_codes.data").read_text().replace(" 3.0e-08 1.8 0 0 0 0 0 0 0 1.8 0 1.8",
                                                                       " 2.0e-08 1.8 0 0 0 0 0 0 0 0.9 0 1.8")
    columns = conversion.read_data(write(tmp_path, text))
    with pytest.raises(conversion.BenchError):
        conversion.output_codes(columns, 1.8)


def test_value_outside_run_fails():
    columns = conversion.read_data(CASES / "conversion_two_codes.data")
    with pytest.raises(conversion.BenchError):
        conversion.value_at(columns, "v(done)", 1e-6)


# LEVEL ERRORS

def test_level_error_against_ideal_code():
    # 767 and 255 sit half an LSB below the thresholds at +-0.5; 639 for x = 0.25
    errors = conversion.level_errors([767, 255, 639], [0.5, -0.5, 0.25])
    assert errors == pytest.approx([0.5, 0.5, 0.5])


def test_swapped_sign_or_halved_input_is_large():
    assert conversion.level_errors([767], [-0.5])[0] > 500
    assert conversion.level_errors([767], [0.25])[0] > 100


def test_code_count_must_match_levels():
    with pytest.raises(conversion.BenchError):
        conversion.level_errors([512], [0.0, 0.5])


def test_worst_in_both_orders():
    assert conversion.worst([0.2, 0.7]) == 0.7
    assert conversion.worst([0.7, 0.2]) == 0.7
    with pytest.raises(conversion.BenchError):
        conversion.worst([])
    with pytest.raises(conversion.BenchError):
        conversion.worst([0.1, math.nan])


def test_inputs_use_references_at_the_pins():
    period = 40e-9
    times = [0.0, 200 * period]
    columns = {"time": times, "v(inp)": [1.15, 1.15], "v(inn)": [0.65, 0.65], "v(refp)": [1.395, 1.395],
               "v(refn)": [0.405, 0.405]}
    found = conversion.sampled_inputs(columns, period)
    assert found == pytest.approx([0.5 / 0.99] * conversion.LEVELS)
    columns["v(refp)"] = [0.3, 0.3]
    with pytest.raises(conversion.BenchError):
        conversion.sampled_inputs(columns, period)


# MEASURES AND POWER

LOG = """current_vdd         =  -1.000000e-03 from=  1e-07 to=  2e-06
current_refp        =  -4.000000e-04 from=  1e-07 to=  2e-06
current_refn        =  4.000000e-04 from=  1e-07 to=  2e-06
volts_ibias         =  6.000000e-01 from=  1e-07 to=  2e-06
"""


def test_power_from_measures():
    found = conversion.measures(LOG)
    watts = conversion.power_watts(found, 1.8, 1.4, 0.4, 10e-6)
    # 1.8 mW from VDD, 0.4 mW in the ladders, 6 uW in the bias pin
    assert watts == pytest.approx(1.8e-3 + 0.4e-3 + 6e-6)


@pytest.mark.parametrize("log", [LOG.replace("current_refn", "other"), LOG.replace("4.000000e-04 from", "failed from")])
def test_missing_or_failed_measure_fails(log):
    with pytest.raises(conversion.BenchError):
        conversion.measures(log)


# DECK

def deck_root(tmp_path, body):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "conversion.sp").write_text(f"title\n{body}\n.end\n")
    return tmp_path


def test_deck_takes_the_step():
    text = conversion.deck_text(Path(__file__).resolve().parents[1], "h.spice", "n.spice", "0.1n")
    assert "\n.param step=0.1n\n" in text
    assert text.split("\n")[1:3] == ['.include "h.spice"', '.include "n.spice"']


@pytest.mark.parametrize("body", [".tran 0.1n 1u 0 {step}", ".param step=1n\n.param step=2n"])
def test_deck_without_one_step_line_fails(tmp_path, body):
    with pytest.raises(conversion.BenchError):
        conversion.deck_text(deck_root(tmp_path, body), "h.spice", "n.spice", "0.1n")


def test_deck_fills_the_control_library_path():
    root = Path(__file__).resolve().parents[1]
    text = conversion.deck_text(root, "h.spice", "n.spice", "1n")
    assert "$ROOT" not in text
    assert ".subckt sequencer " in text
    assert f'd_cosim(simulation="{root}/build/cosim/outstep_cosim.so"' in text


# MODEL AGREEMENT

def test_code_differences_in_both_orders():
    assert max(conversion.code_differences([512, 770, 3], [512, 768, 4])) == 2
    assert max(conversion.code_differences([512, 768, 4], [512, 770, 3])) == 2
    assert conversion.code_differences([0, 1023], [0, 1023]) == [0, 0]


@pytest.mark.parametrize("model, transistors", [([512, 768], [512]), ([], [])])
def test_missing_model_codes_fail(model, transistors):
    with pytest.raises(conversion.BenchError):
        conversion.code_differences(model, transistors)
