import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402
from summary import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ROUTING

def test_reads_route_violations():
    assert flow.read_route_violations(CASES / "flow_route.json") == 0


def test_reads_a_nonzero_count(tmp_path):
    path = write(tmp_path, "route.json", '{"detailedroute__route__drc_errors__iter:0": 0, "detailedroute__route__drc_errors": 7}')
    assert flow.read_route_violations(path) == 7


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[0]",
    '{"detailedroute__route__drc_errors__iter:0": 3}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
])
def test_garbled_route_metrics_fail(tmp_path, text):
    with pytest.raises(BenchError):
        flow.read_route_violations(write(tmp_path, "route.json", text))


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(BenchError):
        flow.read_route_violations(tmp_path / "absent.json")


# SLACK

def test_reads_worst_slack_of_each_check():
    worst, slacks = flow.read_slacks(CASES / "flow_corner_slack.rpt")
    assert worst == {"setup": pytest.approx(0.412), "hold": pytest.approx(0.118)}
    assert slacks[("setup", "fast")] == pytest.approx(1.503)


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_slack_is_the_lower_in_either_order(tmp_path, slow, fast):
    text = f"setup slow {slow}\nhold slow {fast}\nsetup fast {fast}\nhold fast {slow}\n"
    worst, _ = flow.read_slacks(write(tmp_path, "slack.rpt", text))
    assert worst == {"setup": -0.25, "hold": -0.25}


@pytest.mark.parametrize("text", [
    "",
    "setup slow 0.4\nhold slow 0.6\nsetup fast 1.5\n",
    "setup slow 0.4\nhold slow 0.6\nsetup fast 1.5\nhold fast abc\n",
    "setup slow 0.4\nhold slow 0.6\nsetup fast 1.5\nhold fast nan\n",
    "setup slow 0.4\nhold slow 0.6\nsetup fast 1.5\nhold typical 0.1\n",
    "setup slow 0.4\nhold slow 0.6\nsetup fast 1.5\nhold fast 0.1\nhold fast 0.2\n",
    "setup slow 0.4 ns\nhold slow 0.6\nsetup fast 1.5\nhold fast 0.1\n",
    "setup slow 1e30\nhold slow 0.6\nsetup fast 1.5\nhold fast 0.1\n",
])
def test_garbled_slack_report_fails(tmp_path, text):
    with pytest.raises(BenchError):
        flow.read_slacks(write(tmp_path, "slack.rpt", text))


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.read_slacks(tmp_path / "absent.rpt")


# POWER

def test_reads_power_of_each_corner():
    power = flow.read_power(CASES / "flow_finish.rpt")
    assert power == {"slow": pytest.approx(0.962e-3), "fast": pytest.approx(1.40e-3)}


def test_power_without_a_corner_fails(tmp_path):
    text = (CASES / "flow_finish.rpt").read_text()
    with pytest.raises(BenchError):
        flow.read_power(write(tmp_path, "finish.rpt", text.split("Corner: fast")[0]))


@pytest.mark.parametrize("old, new", [
    ("9.62e-04 100.0%", "abc 100.0%"),
    ("9.62e-04 100.0%", "0.00e+00 100.0%"),
    ("Corner: fast", "Corner: slow"),
])
def test_garbled_power_report_fails(tmp_path, old, new):
    text = (CASES / "flow_finish.rpt").read_text()
    assert old in text
    with pytest.raises(BenchError):
        flow.read_power(write(tmp_path, "finish.rpt", text.replace(old, new)))


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.read_power(tmp_path / "absent.rpt")
