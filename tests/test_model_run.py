import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_run  # noqa: E402
import spectrum  # noqa: E402

CASES = Path(__file__).parent / "cases"
BUILD = Path(__file__).resolve().parents[1] / "build" / "model-tests"

# Off the stage-1 thresholds and code edges, and two beyond full scale that must clip
LEVELS = [0.0381, -0.3, 0.6, 0.1, -0.77, 1 - 3 / 1024, -1 + 3 / 1024, 1.2, -1.2]


def ideal(level):
    return min(1023, max(0, math.floor(512 + 512 * level)))


@pytest.fixture(scope="module")
def binary():
    return model_run.build(BUILD)


def levels(binary, tmp_path, params, values=LEVELS):
    return model_run.run(binary, CASES / params, tmp_path, model_run.Levels(values))


# KNOWN CODES

def test_ideal_parameters_give_ideal_codes(binary, tmp_path):
    assert levels(binary, tmp_path, "ideal.params") == [ideal(level) for level in LEVELS]


def test_ideal_ramp_matches_every_code(binary, tmp_path):
    samples = 4096
    codes = model_run.run(binary, CASES / "ideal.params", tmp_path, model_run.Ramp(samples, -1.01, 1.01))
    assert len(set(codes)) == 1024
    assert all(later >= earlier for earlier, later in zip(codes, codes[1:]))


def test_stage2_offset_moves_codes_up(binary, tmp_path):
    # +2 stage-2 taps at its input: a swapped sign, or a charge-sharing factor off by 2, moves them otherwise
    codes = levels(binary, tmp_path, "model_offset2.params", LEVELS[:5])
    assert codes == [ideal(level) + 2 for level in LEVELS[:5]]


def test_residue_gain_is_used(binary, tmp_path):
    assert levels(binary, tmp_path, "model_gain32.params", LEVELS[:5]) != [ideal(level) for level in LEVELS[:5]]


def test_ideal_sine_is_a_ten_bit_quantiser(binary, tmp_path):
    cycles = model_run.coherent_cycles(4096, 1.2e6, 2.5e6)
    stimulus = model_run.Sine(4096, cycles, model_run.amplitude_of(-1))
    found = spectrum.analyse(model_run.run(binary, CASES / "ideal.params", tmp_path, stimulus), cycles)
    assert found["sndr_db"] == pytest.approx(60.96, abs=0.3)


# NOISE DRAWS

def test_draws_repeat_with_the_seed(binary, tmp_path):
    stimulus = model_run.Ramp(512, -0.5, 0.5)
    first = model_run.run(binary, CASES / "plausible.params", tmp_path, stimulus, name="first")
    second = model_run.run(binary, CASES / "plausible.params", tmp_path, stimulus, name="second")
    assert first == second
    clean = model_run.run(binary, CASES / "ideal.params", tmp_path, stimulus, name="clean")
    assert first != clean


# BAD INPUTS

@pytest.mark.parametrize("params, message", [
    ("model_missing_seed.params", "lacks seed"),
    ("model_bad_number.params", "16x is not a number"),
    ("model_short_list.params", "tap2_error_v has 64 values"),
    ("model_unknown_name.params", "unknown parameter residue_gain_vv"),
    ("none.params", "no parameter file"),
])
def test_bad_parameter_file_fails(binary, tmp_path, params, message):
    with pytest.raises(model_run.ModelError, match=message):
        levels(binary, tmp_path, params)


@pytest.mark.parametrize("text", ["512\n513\n", "512\n51x\n3\n", "512\n1024\n3\n", "512\n-1\n3\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "model.codes"
    path.write_text(text)
    with pytest.raises(model_run.ModelError):
        model_run.read_codes(path, 3)


def test_no_coherent_sine_above_nyquist():
    with pytest.raises(model_run.ModelError):
        model_run.coherent_cycles(4096, 1.3e6, 2.5e6)
    assert model_run.coherent_cycles(4096, 1.2e6, 2.5e6) == 1967


def test_reads_parameter_file():
    params = model_run.read_params(CASES / "plausible.params")
    assert params["residue_gain"] == 15.98 and params["seed"] == 7
    assert len(params["tap1_error_v"]) == 65


def test_garbled_parameter_file_fails():
    with pytest.raises(model_run.ModelError, match=":11:"):
        model_run.read_params(CASES / "model_bad_number.params")


def test_icarus_draws_the_same_codes(binary, tmp_path):
    arguments = ["+params=" + str(CASES / "plausible.params"), "+mode=ramp", "+samples=256", "+start=-0.9",
                 "+stop=0.9", "+trim1=3", "+trim2=-2"]
    compiled = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, model_run.SOURCES + [model_run.TESTBENCH])],
                   check=True)
    subprocess.run(["vvp", "-n", str(compiled), *arguments, f"+codes={tmp_path / 'icarus.codes'}"], check=True,
                   capture_output=True)
    subprocess.run([str(binary), *arguments, f"+codes={tmp_path / 'verilator.codes'}"], check=True,
                   capture_output=True)
    icarus = model_run.read_codes(tmp_path / "icarus.codes", 256)
    assert icarus == model_run.read_codes(tmp_path / "verilator.codes", 256)
    assert icarus != model_run.run(binary, CASES / "ideal.params", tmp_path, model_run.Ramp(256, -0.9, 0.9))


@pytest.mark.parametrize("params", ["model_hold1_noise.params", "model_amp_noise.params",
                                    "model_autozero_noise.params"])
def test_one_lsb_of_noise_at_the_input(binary, tmp_path, params):
    # Quantisation (1/12 LSB squared) and 1 LSB squared of noise: 10 log10(13) below the ideal 60.96 dB
    cycles = model_run.coherent_cycles(4096, 1.2e6, 2.5e6)
    stimulus = model_run.Sine(4096, cycles, model_run.amplitude_of(-1))
    found = spectrum.analyse(model_run.run(binary, CASES / params, tmp_path, stimulus), cycles)
    assert found["sndr_db"] == pytest.approx(60.96 - 10 * math.log10(13), abs=0.4)
