import os
import subprocess
import sys
from pathlib import Path

from summary import BenchError, read_counts

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/outstep_pkg.sv", "rtl/outstep_dual_edge.sv", "rtl/outstep_search.sv",
           "rtl/outstep_control.sv", "rtl/outstep_model.sv", "benches/logic_tb.sv"]
PARAMETERS = "tests/cases/ideal.params"
SHOWN = 10

# The control leaves the search outputs that it does not use open, so PINCONNECTEMPTY is waived.
# Every delay of the testbench is a fraction of the clock period and never zero.
VERILATOR = ["verilator", "--binary", "--timing", "-Wall", "-Wno-PINCONNECTEMPTY", "--no-sched-zero-delay",
             "--timescale", "1ns/1ps", "--top-module", "logic_tb", "-j", "1"]


def run(folder, root=ROOT):
    """Builds the testbench with Verilator and runs it; returns its counts and failure lines."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in SOURCES + [PARAMETERS]:
        if not (root / name).is_file():
            raise BenchError(f"{root / name} is missing")
    build = subprocess.run(VERILATOR + ["--Mdir", str(folder / "obj_dir")] + [str(root / name) for name in SOURCES],
                           capture_output=True, text=True, timeout=600)
    (folder / "verilator.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"verilator failed:\n{build.stderr.strip()[-2000:]}")

    simulation = subprocess.run([str(folder / "obj_dir" / "Vlogic_tb"), f"+params={root / PARAMETERS}"],
                                capture_output=True, text=True, timeout=300, cwd=folder)
    (folder / "simulation.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"the testbench exited with {simulation.returncode}:\n{simulation.stderr.strip()[-2000:]}")
    counts = read_counts(simulation.stdout, ["conversions", "failures"])
    if counts["conversions"] == 0 and counts["failures"] == 0:
        raise BenchError("the testbench checked nothing")
    failures = [line for line in simulation.stdout.splitlines() if line.startswith("failure:")]
    return counts, failures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("logic bench: give a run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        counts, failures = run(Path(folder))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"{counts['conversions']} conversions checked", file=sys.stderr)
    for line in failures[:SHOWN]:
        print(line, file=sys.stderr)
    print(f"failures = {counts['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
