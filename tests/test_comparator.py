import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
SCRIPT = ROOT / "benches" / "comparator.py"

spec = importlib.util.spec_from_file_location("comparator_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GOOD_LOG = (CASES / "comparator_search_output.txt").read_text()
CELLS = ".subckt comparator INP INN\n.ends comparator\n.subckt lvlshift IN OUT VDD VB VSS\n.ends lvlshift\n"


def values(**changes):
    base = {"search_offset_0": 0.0134, "search_code": 8, "search_offset_2": 0.0002,
            "search_offset_3": -0.0016, "search_failed": 0, "search_undecided": 0, "search_widened": 0,
            "search_done": 1}
    base.update(changes)
    return base


# LOG PARSING
def test_recorded_log():
    parsed = bench.parse_log(GOOD_LOG)
    assert parsed["search_code"] == -1
    result = bench.figures(parsed)
    assert result["offset_untrimmed_mv"] == pytest.approx(1.25, abs=1e-4)
    assert result["offset_trimmed_mv"] == pytest.approx(0.75, abs=1e-4)


@pytest.mark.parametrize("line", ["search_offset_2 = 0.00075", "search_undecided = 0", "search_widened = 0",
                                  "search_done = 1"])
def test_missing_value_fails(line):
    with pytest.raises(bench.BenchError):
        bench.parse_log(GOOD_LOG.replace(line + "\n", ""))


def test_garbled_value_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log(GOOD_LOG.replace("search_offset_0 = -0.00125", "search_offset_0 = -0.00x125"))


def test_failed_measure_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log(GOOD_LOG.replace("search_failed = 0", "search_failed = 2"))


def test_undecided_trial_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log(GOOD_LOG.replace("search_undecided = 0", "search_undecided = 1"))


def test_widened_search_is_kept():
    parsed = bench.parse_log(GOOD_LOG.replace("search_widened = 0", "search_widened = 1"))
    assert bench.figures(parsed)["offset_trimmed_mv"] == pytest.approx(0.75, abs=1e-4)


def test_empty_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log("")


# FIGURES
def test_negative_offsets_print_as_magnitudes():
    result = bench.figures(values(search_offset_0=-0.021, search_offset_2=-0.0007, search_offset_3=0.0011))
    assert result["offset_untrimmed_mv"] == pytest.approx(21.0)
    assert result["offset_trimmed_mv"] == pytest.approx(0.7)


@pytest.mark.parametrize("second, third, best", [(0.0003, -0.0012, 0.3), (-0.0012, 0.0003, 0.3)])
def test_better_code_is_kept_in_either_order(second, third, best):
    result = bench.figures(values(search_offset_2=second, search_offset_3=third))
    assert result["offset_trimmed_mv"] == pytest.approx(best)


def test_top_code_has_no_neighbour():
    parsed = values(search_offset_2=0.0025)
    del parsed["search_offset_3"]
    assert bench.figures(parsed)["offset_trimmed_mv"] == pytest.approx(2.5)


@pytest.mark.parametrize("name", ["search_offset_0", "search_offset_2", "search_offset_3"])
def test_offset_at_search_edge_fails(name):
    with pytest.raises(bench.BenchError):
        bench.figures(values(**{name: -0.06375}))


# DECK
def test_deck_takes_vb_from_boost():
    template = bench.TEMPLATE.read_text()
    with_boost = bench.build_deck(template, "h.spice", "c.spice", CELLS + ".subckt boost CLK VDD VB VSS\n",
                                  "cells.spice", "1.8", "25e6")
    assert "xboost clockb vdd vb 0 boost" in with_boost
    assert "@" not in with_boost
    assert "let window = 0.004" in with_boost
    with pytest.raises(bench.BenchError):
        bench.build_deck(template, "h.spice", "c.spice", CELLS, "cells.spice", "1.8", "25e6")


@pytest.mark.parametrize("cells", [".subckt lvlshift IN OUT VDD VB VSS\n", ".subckt comparator INP INN\n"])
def test_deck_needs_comparator_and_shifter(cells):
    with pytest.raises(bench.BenchError):
        bench.build_deck(bench.TEMPLATE.read_text(), "h", "c", cells + ".subckt boost CLK VDD VB VSS\n", "s", "1.8", "25e6")


# WHOLE SCRIPT WITH A STAND-IN SIMULATOR
def run_script(tmp_path, log_text, exit_code=0, drop=None):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tmp_path / "recorded.log").write_text(log_text)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{tmp_path / 'recorded.log'}'\nexit {exit_code}\n")
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt boost CLK VDD VB VSS\n.ends boost\n" + CELLS)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_FCLK="25000000.0")
    if drop:
        del environment[drop]
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    done = run_script(tmp_path, GOOD_LOG)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["offset_untrimmed_mv"]) == pytest.approx(1.25, abs=1e-3)
    assert float(printed["offset_trimmed_mv"]) == pytest.approx(0.75, abs=1e-3)


def test_script_fails_when_ngspice_fails(tmp_path):
    assert run_script(tmp_path, GOOD_LOG, exit_code=1).returncode != 0


def test_script_fails_on_garbled_log(tmp_path):
    done = run_script(tmp_path, "search_offset_0 = 0.01\nsegmentation fault\n")
    assert done.returncode != 0
    assert "offset" not in done.stdout


def test_script_fails_without_netlist(tmp_path):
    assert run_script(tmp_path, GOOD_LOG, drop="SIGNOFF_NETLIST").returncode != 0
