import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
SCRIPT = ROOT / "benches" / "model_blocks.py"

spec = importlib.util.spec_from_file_location("model_blocks", SCRIPT)
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)

AMP_LOG = (CASES / "model_amp_output.txt").read_text()
COMPARATOR_LOG = (CASES / "model_comparator_output.txt").read_text()
LADDER_LOG = (CASES / "model_ladder_output.txt").read_text()
NOISE_SUMMARY = (CASES / "model_noise_summary.txt").read_text()
AUTOZERO_SUMMARY = (CASES / "model_noise_autozero_summary.txt").read_text()
RESAMP = (ROOT / "blocks" / "resamp.sp").read_text()
KT = blocks.BOLTZMANN * 300.15


# LOG VALUES
def test_values_read():
    assert blocks.values("a = 1 -2e-3\n", "a", 2) == [1.0, -0.002]


@pytest.mark.parametrize("text", ["", "a = 1\n", "a = 1 x\n", "a = 1 1E+30\n", "a = 1 nan\n", "a = 1 2\na = 1 2\n"])
def test_bad_values_fail(text):
    with pytest.raises(blocks.BenchError):
        blocks.values(text, "a", 2)


# LADDER
def test_ideal_ladder_has_no_error():
    taps = [0.4 + k / 64 for k in range(65)]
    assert max(abs(error) for error in blocks.tap_errors(taps)) < 1e-12


def test_raised_tap_shows_on_both_levels():
    taps = [0.4 + k / 64 for k in range(65)]
    taps[40] += 1e-3
    errors = blocks.tap_errors(taps)
    assert errors[40] == pytest.approx(1e-3)
    assert errors[24] == pytest.approx(-1e-3)
    assert errors[39] == pytest.approx(0, abs=1e-12)


def test_recorded_ladder():
    errors = blocks.ladder(LADDER_LOG)
    assert len(errors) == 65 and errors[0] == errors[32] == pytest.approx(0, abs=1e-12)
    assert 20e-6 < max(abs(error) for error in errors) < 1e-3
    assert errors[20] == pytest.approx(-errors[44])


@pytest.mark.parametrize("change", [("ladder_tap_17 = ", "ladder_tap_17x = "), ("ladder_tap_3 = 0.", "ladder_tap_3 = q.")])
def test_broken_ladder_fails(change):
    with pytest.raises(blocks.BenchError):
        blocks.ladder(LADDER_LOG.replace(*change))


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-3\n.temp 27\n")
    text = Path(blocks.mismatch_header(header, 7, tmp_path / "mismatch.spice")).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7 reltol=1e-3" in text
    header.write_text("* typical\n.option seed=1\n")
    with pytest.raises(blocks.BenchError):
        blocks.mismatch_header(header, 7, tmp_path / "mismatch.spice")


def test_reversed_ladder_fails():
    with pytest.raises(blocks.BenchError):
        blocks.tap_errors([1.4 - k / 64 for k in range(65)])


# RESIDUE AMPLIFIER
def step(gain, tau, time):
    return gain * (1 - math.exp(-time / tau))


def test_first_order_step_is_recovered():
    residue, tau = 0.05, 60e-9
    gain, found = blocks.residue_fit(residue, residue * step(16, tau, 220e-9), residue * step(16, tau, 320e-9),
                                     residue * step(16, tau, 900e-9), 220e-9, 320e-9)
    assert found == pytest.approx(tau, rel=1e-3)
    assert gain == pytest.approx(16, rel=1e-4)


def test_kick_from_above_takes_tau_before_it():
    residue, tau = -0.05, 37e-9
    held = residue * 16.01
    gain, found = blocks.residue_fit(residue, residue * step(16, tau, 220e-9), held, residue * 16, 220e-9, 320e-9)
    assert found == pytest.approx(tau, rel=1e-3)
    assert gain * (1 - math.exp(-320e-9 / found)) == pytest.approx(16.01, rel=1e-9)


def test_mixed_signs_fail():
    with pytest.raises(blocks.BenchError):
        blocks.residue_fit(0.05, 0.7, -0.79, 0.8, 220e-9, 320e-9)


def test_recorded_amplifier():
    gain, tau, check = blocks.amplifier(AMP_LOG)
    assert 15.9 < gain < 16.1
    assert 20e-9 < tau < 60e-9
    assert check["amp_time_s"] == pytest.approx(320e-9, rel=0.01)
    assert abs(check["amp_gain_8t_error_pct"]) < 0.5


def test_failed_amplifier_measure_fails():
    broken = AMP_LOG.replace("amp_late = 1.29986", "amp_late = 1E+30")
    with pytest.raises(blocks.BenchError):
        blocks.amplifier(broken)


# COMPARATOR
def test_recorded_comparator():
    offset1, trim_step, offset2, integration = blocks.comparator(COMPARATOR_LOG)
    assert offset1 == pytest.approx(1.35937e-3)
    assert offset2 == pytest.approx(2.70312e-3)
    assert trim_step == pytest.approx((-4.72656e-3 - 1.35937e-3) / 4)
    assert integration == pytest.approx(0.37727e-9)


@pytest.mark.parametrize("change", [("comparator_failed = 0", "comparator_failed = 1"),
                                    ("comparator_undecided = 0", "comparator_undecided = 2"),
                                    ("comparator_offset_2 = 0.00270312", "comparator_offset_2 = 0.00796875"),
                                    ("comparator_integration = 3.7727E-10", "")])
def test_bad_comparator_run_fails(change):
    with pytest.raises(blocks.BenchError):
        blocks.comparator(COMPARATOR_LOG.replace(*change))


def test_white_noise_through_integrator():
    frequencies = [10 ** (3 + k / 50) for k in range(500)]
    density, integration = 4e-17, 0.4e-9
    found = blocks.integrator_noise(frequencies, [density] * len(frequencies), integration)
    assert found == pytest.approx(math.sqrt(density / (2 * integration)), rel=0.02)
    assert blocks.integrator_noise(frequencies, [density] * len(frequencies), 2 * integration) == pytest.approx(
        found / math.sqrt(2), rel=0.02)


def test_negative_density_fails():
    with pytest.raises(blocks.BenchError):
        blocks.integrator_noise([1e3, 1e4], [1e-17, -1e-17], 1e-9)


def test_spectrum_file(tmp_path):
    path = tmp_path / "spectrum.data"
    path.write_text(" frequency         inoise_spectrum  \n 1e3 2e-17\n 1e4 1e-17\n")
    assert blocks.read_spectrum(path) == ([1e3, 1e4], [2e-17, 1e-17])
    path.write_text(" frequency         inoise_spectrum  \n 1e3 2e-17\n 1e4\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_spectrum(path)


# NOISE
def test_device_noise_sums_whole_devices_only():
    totals = blocks.noise_totals(NOISE_SUMMARY)
    assert blocks.device_noise(totals, ["xsh2p.", "xsh2n."]) == pytest.approx(6.0103223377e-10 + 6.3174561273e-10)
    assert blocks.device_noise(totals, ["xamp."]) == pytest.approx(1.6544526958e-06)


@pytest.mark.parametrize("change", [("onoise_total = 8.3403387096e-06", ""),
                                    ("onoise_total = 8.3403387096e-06", "onoise_total = -8.34e-06"),
                                    ("onoise_total = 8.3403387096e-06", "onoise_total = nan")])
def test_bad_noise_total_fails(change):
    with pytest.raises(blocks.BenchError):
        blocks.noise_totals(NOISE_SUMMARY.replace(*change))


def test_hold_noise_is_kt_over_c_at_least():
    capacitance, frequency = 1e-12, 100e9
    imaginary = 1 / (2 * math.pi * frequency * capacitance)
    found, measured = blocks.hold_noise(1e-12, imaginary, frequency, 27)
    assert measured == pytest.approx(capacitance)
    assert found == pytest.approx(math.sqrt(2 * KT / capacitance))
    assert blocks.hold_noise(1e-7, imaginary, frequency, 27)[0] == pytest.approx(math.sqrt(1e-7))
    with pytest.raises(blocks.BenchError):
        blocks.hold_noise(1e-12, -imaginary, frequency, 27)


def test_input_feedback_ratio_of_the_amplifier():
    assert blocks.input_feedback_ratio() == 21


def test_input_feedback_ratio_follows_the_input_units(tmp_path):
    path = tmp_path / "resamp.sp"
    text, count = re.subn(r"(?m)^(XCINP .*\bm=)21\b", r"\g<1>19", RESAMP)
    assert count == 1
    path.write_text(text)
    assert blocks.input_feedback_ratio(path) == 19


@pytest.mark.parametrize("change", [(r"(?m)^XCFP .*\n", ""), (r"(?m)^XCINP ", "* XCINP "),
                                    (r"(?m)^(XCINP .*)\bm=21", r"\g<1>m=x"), (r"(?m)^(XCFP .*) m=1$", r"\g<1>"),
                                    (r"(?m)^(XCFP .*\bm=)1$", r"\g<1>0")])
def test_bad_amplifier_capacitors_fail(tmp_path, change):
    path = tmp_path / "resamp.sp"
    text, count = re.subn(*change, RESAMP, count=1)
    assert count == 1
    path.write_text(text)
    with pytest.raises(blocks.BenchError):
        blocks.input_feedback_ratio(path)


def test_recorded_autozero_noise_is_scaled_to_the_output():
    assert blocks.autozero_noise(AUTOZERO_SUMMARY, 26) == pytest.approx(26 * math.sqrt(5.2511656475e-08))
    assert blocks.autozero_noise(AUTOZERO_SUMMARY, 23) == pytest.approx(23 * 229.154e-6, rel=1e-5)
    with pytest.raises(blocks.BenchError):
        blocks.autozero_noise(AUTOZERO_SUMMARY.replace("onoise_total = ", "onoise_sum = "), 26)


# CORNER AND FILE
def test_corner_from_environment():
    environment = {"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_FCLK": "25e6",
                   "SIGNOFF_REFP": "1.4", "SIGNOFF_REFN": "0.4", "SIGNOFF_IBIAS": "1e-05"}
    corner = blocks.corner_from_environment(environment)
    assert corner["name"] == "typical" and corner["temp"] == 27 and corner["fclk"] == 25e6
    for key in ("SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        with pytest.raises(blocks.BenchError):
            blocks.corner_from_environment({name: text for name, text in environment.items() if name != key})
    with pytest.raises(blocks.BenchError):
        blocks.corner_from_environment(environment | {"SIGNOFF_VDD": "1.8V"})


def test_missing_deck_field_fails():
    with pytest.raises(blocks.BenchError):
        blocks.deck_text("comparator", "header.spice", "cells.spice", {"TRIALS": 9})


def test_written_file(tmp_path):
    params = {"residue_gain": 16.0, "residue_tau_s": 4e-8, "tap1_error_v": [0.0] * 65, "seed": 7}
    path = tmp_path / "model.params"
    blocks.write_params(params, path, {"seed": "fixed for the test"})
    lines = path.read_text().split("\n")
    assert "residue_gain = 1.600000e+01" in lines and "seed = 7" in lines and "# fixed for the test" in lines
    assert sum(line.startswith("#") for line in lines) == 4
    assert len(next(line for line in lines if line.startswith("tap1_error_v")).split()) == 67


@pytest.mark.parametrize("params", [{"gain": 16.0}, {"tap1_error_v": [0.0] * 64}, {"residue_gain": math.nan}])
def test_bad_file_contents_fail(tmp_path, params):
    with pytest.raises(blocks.BenchError):
        blocks.write_params(params, tmp_path / "model.params")


@pytest.mark.parametrize("line, fails", [("Error: no such vector inoise_spectrum", True),
                                         ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
                                         ("Undefined parameter [sw_rdp]", True),
                                         ("error = 0.25", False), ("amp_late = 1.29 0.50", False)])
def test_failure_lines(line, fails):
    assert bool(blocks.FAILURE.search(f"ngspice log\n{line}\n")) == fails
