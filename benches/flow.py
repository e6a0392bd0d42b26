import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from summary import BenchError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "outstep_control"
CORNERS = ("slow", "fast")


def stage_folder(work, kind):
    return work / kind / "sky130hd" / DESIGN / "base"


def run_flow(work, root=ROOT):
    """Runs the stock flow from synthesis to the final report, writing only under work."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the flow's Makefile")
    work.mkdir(parents=True, exist_ok=True)
    target = stage_folder(work, "logs") / "6_report.log"
    environment = dict(os.environ, OUTSTEP_ROOT=str(root), WORK_HOME=str(work), FLOW_VARIANT="base",
                       DESIGN_CONFIG=str(root / "flow" / "config.mk"), NUM_CORES="1")
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(["make", "-f", str(Path(flow_home) / "Makefile"), str(target)], cwd=work,
                                env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-15:]
        raise BenchError("the flow failed:\n" + "\n".join(tail))


# REPORTS

def read_route_violations(path):
    """Routing violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise BenchError(f"{path}: no count of routing violations")
    return count


def read_slacks(path):
    """Worst setup and hold slack (ns) over the corners, and each corner's, from the corner report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    slacks = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in ("setup", "hold") or words[1] not in CORNERS:
            raise BenchError(f"{path}:{number}: not 'setup|hold CORNER SLACK'")
        try:
            value = float(words[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: {words[2]} is not a number") from None
        if value != value or abs(value) > 1e3:
            raise BenchError(f"{path}:{number}: {words[2]} is no slack")
        if (words[0], words[1]) in slacks:
            raise BenchError(f"{path}:{number}: {words[0]} at {words[1]} is given twice")
        slacks[(words[0], words[1])] = value
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    worst = {check: min(slacks[(check, corner)] for corner in CORNERS) for check in ("setup", "hold")}
    return worst, slacks


POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


def read_power(path):
    """Total power (W) at each corner, from the report_power tables of the final report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    power, corner = {}, None
    for line in lines:
        match = re.match(r"^Corner: (\S+)\s*$", line)
        if match:
            corner = match.group(1)
            continue
        match = POWER_TOTAL.match(line)
        if match and corner is not None:
            try:
                value = float(match.group(4))
            except ValueError:
                raise BenchError(f"{path}: total power at {corner} is {match.group(4)}") from None
            if corner in power:
                raise BenchError(f"{path}: two power tables at {corner}")
            if not 0 < value < 1:
                raise BenchError(f"{path}: total power at {corner} is {value} W")
            power[corner] = value
            corner = None
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise BenchError(f"{path}: no power table at {', '.join(missing)}")
    return power


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("flow: give a run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    work = Path(folder).resolve() / "flow"
    try:
        run_flow(work)
        violations = read_route_violations(stage_folder(work, "logs") / "5_2_route.json")
        worst, slacks = read_slacks(stage_folder(work, "reports") / "6_corner_slack.rpt")
        power = read_power(stage_folder(work, "reports") / "6_finish.rpt")
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {seconds.ru_utime + seconds.ru_stime:.0f} CPU-s", file=sys.stderr)
    for (check, corner), value in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {value:.3f} ns", file=sys.stderr)
    for corner in CORNERS:
        print(f"power at {corner}: {power[corner] * 1e3:.3f} mW", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"power_mw = {max(power.values()) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
