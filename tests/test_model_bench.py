import shutil
import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import model_run  # noqa: E402

CASES = Path(__file__).parent / "cases"
BUILD = Path(__file__).resolve().parents[1] / "build" / "model-tests"
LSB = 1.0 / 512
SHARES = {"SHARE1": 0.5, "SHARE2": 0.25}
CORNER = {"name": "typical", "vdd": 1.8, "temp": 27.0, "fclk": 25e6, "refp": 1.4, "refn": 0.4, "ibias": 10e-6}
ENVIRONMENT = {"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_FCLK": "25e6",
               "SIGNOFF_REFP": "1.4", "SIGNOFF_REFN": "0.4", "SIGNOFF_IBIAS": "1e-05"}


def noise_params(**values):
    params = {"hold1_noise_v": 0.0, "hold2_noise_v": 0.0, "amp_noise_v": 0.0, "autozero_noise_v": 0.0,
              "comparator1_noise_v": 0.0, "comparator2_noise_v": 0.0, "residue_gain": 16.0}
    params.update(values)
    return params


# NOISE AT THE INPUT

@pytest.mark.parametrize("values, name, lsb", [
    ({"hold1_noise_v": LSB}, "hold1", 1.0),
    ({"amp_noise_v": 16 * LSB}, "amp", 1.0),
    ({"autozero_noise_v": 16 * LSB}, "autozero", 1.0),
    ({"hold2_noise_v": 16 * LSB}, "hold2", 1.0),
    ({"comparator2_noise_v": 4 * LSB}, "comparator2", 1.0),
    ({"comparator1_noise_v": LSB}, "comparator1", 2.0),
])
def test_each_source_refers_to_the_input(values, name, lsb):
    found = model.input_noise_lsb(noise_params(**values), 1.4, 0.4, SHARES)
    assert found[name] == pytest.approx(lsb)


def test_total_adds_powers_and_leaves_out_stage_one_decisions():
    params = noise_params(hold1_noise_v=3 * LSB, amp_noise_v=64 * LSB, autozero_noise_v=192 * LSB,
                          comparator1_noise_v=100 * LSB)
    assert model.input_noise_lsb(params, 1.4, 0.4, SHARES)["total"] == pytest.approx(13.0)


def test_noise_scales_with_the_reference_span():
    found = model.input_noise_lsb(noise_params(hold1_noise_v=LSB), 1.15, 0.65, SHARES)
    assert found["hold1"] == pytest.approx(2.0)


def test_shares_come_from_the_model():
    shares = model.share_factors()
    assert shares["SHARE1"] == pytest.approx(93 / 98.7)
    assert 0.5 < shares["SHARE2"] < 1


def test_model_without_shares_fails(tmp_path):
    source = tmp_path / "outstep_model.sv"
    source.write_text("localparam real SHARE1 = 0.9;\n")
    with pytest.raises(model.BenchError):
        model.share_factors(source)


# TRIM

@pytest.mark.parametrize("offset, step, code", [
    (2.1e-3, -0.7e-3, 3), (-2.1e-3, -0.7e-3, -3), (2.1e-3, 0.7e-3, -3), (0.3e-3, -0.7e-3, 0),
    (50e-3, -0.7e-3, 31), (-50e-3, -0.7e-3, -32), (5e-3, 0.0, 0),
])
def test_trim_code_leaves_least_offset(offset, step, code):
    assert model.trim_code(offset, step) == code


# CORNER

def test_corner_from_environment():
    assert model.corner_from(ENVIRONMENT) == CORNER


@pytest.mark.parametrize("change", [{"SIGNOFF_FCLK": None}, {"SIGNOFF_REFP": "1.4V"}])
def test_missing_or_garbled_corner_fails(change):
    environment = dict(ENVIRONMENT)
    for name, value in change.items():
        if value is None:
            del environment[name]
        else:
            environment[name] = value
    with pytest.raises(model.BenchError):
        model.corner_from(environment)


# WHOLE BENCH ON A GIVEN PARAMETER FILE

def test_ideal_parameters_give_a_ten_bit_quantiser():
    path = CASES / "ideal.params"
    figures, run = model.model_figures(model_run.read_params(path), path, BUILD, CORNER)
    assert figures["sndr_db"] == pytest.approx(60.96, abs=0.3)
    assert figures["noise_total_lsb"] == 0
    assert run["cycles"] == 1967 and run["trims"] == (0, 0)


def test_parameters_lacking_a_noise_fail():
    path = CASES / "ideal.params"
    params = model_run.read_params(path)
    del params["amp_noise_v"]
    with pytest.raises(model.BenchError, match="amp_noise_v"):
        model.model_figures(params, path, BUILD, CORNER)


def fake_blocks(source):
    def extract(header, netlist, folder, corner, noise=True, mismatch_seed=None):
        assert noise and corner == CORNER and mismatch_seed == 1
        return model_run.read_params(source)

    def write_params(params, path):
        shutil.copy(source, path)

    return types.SimpleNamespace(extract=extract, write_params=write_params, LADDER_SEED=1)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copytree(model_run.build(BUILD).parent, tmp_path / "obj")
    monkeypatch.setitem(sys.modules, "model_blocks", fake_blocks(CASES / "plausible.params"))
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert model.main() == 0
    output = capsys.readouterr()
    lines = dict(line.split(" = ") for line in output.out.strip().split("\n"))
    assert set(lines) == {"sndr_db", "sfdr_db", "noise_hold1_lsb", "noise_comparator1_lsb", "noise_amp_lsb",
                          "noise_autozero_lsb", "noise_hold2_lsb", "noise_comparator2_lsb", "noise_total_lsb"}
    assert 55 < float(lines["sndr_db"]) < 60.96
    assert "estimates from .noise" in output.err


def test_bench_fails_when_extraction_fails(tmp_path, monkeypatch, capsys):
    def extract(*arguments, **keywords):
        raise RuntimeError("ngspice stopped")

    monkeypatch.setitem(sys.modules, "model_blocks", types.SimpleNamespace(extract=extract, LADDER_SEED=1))
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert model.main() == 1
    assert "ngspice stopped" in capsys.readouterr().err


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert model.main() == 2
