import os
import subprocess
import sys
from pathlib import Path

from summary import BenchError, read_counts

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/outstep_pkg.sv", "rtl/outstep_dual_edge.sv", "rtl/outstep_search.sv",
           "rtl/outstep_control.sv", "rtl/outstep_model.sv", "benches/logic_tb.sv"]
# Parameter file and plusargs of each run of the one binary
RUNS = [("tests/cases/ideal.params", []),
        ("tests/cases/stage1_errors_positive.params", ["+stage1_errors"]),
        ("tests/cases/stage1_errors_negative.params", ["+stage1_errors"])]
SHOWN = 10

# The control leaves the search outputs that it does not use open, so PINCONNECTEMPTY is waived.
# Every delay of the testbench is a fraction of the clock period and never zero. The C++ is kept in
# one file, because a split build adds precompiled headers and about 8 CPU-s.
VERILATOR = ["verilator", "--binary", "--timing", "-Wall", "-Wno-PINCONNECTEMPTY", "--no-sched-zero-delay",
             "--timescale", "1ns/1ps", "--top-module", "logic_tb", "-j", "1", "--output-split", "0"]


def run(folder, root=ROOT):
    """Builds the testbench with Verilator and runs it once for each parameter file; returns the
    summed counts and the failure lines."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in SOURCES + [parameters for parameters, _ in RUNS]:
        if not (root / name).is_file():
            raise BenchError(f"{root / name} is missing")
    build = subprocess.run(VERILATOR + ["--Mdir", str(folder / "obj_dir")] + [str(root / name) for name in SOURCES],
                           capture_output=True, text=True, timeout=600)
    (folder / "verilator.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"verilator failed:\n{build.stderr.strip()[-2000:]}")

    totals = {"conversions": 0, "failures": 0}
    failures = []
    for parameters, plusargs in RUNS:
        name = Path(parameters).stem
        simulation = subprocess.run([str(folder / "obj_dir" / "Vlogic_tb"), f"+params={root / parameters}"] + plusargs,
                                    capture_output=True, text=True, timeout=300, cwd=folder)
        (folder / f"simulation_{name}.log").write_text(simulation.stdout + simulation.stderr)
        if simulation.returncode != 0:
            raise BenchError(f"the testbench with {name} exited with {simulation.returncode}:\n"
                             f"{simulation.stderr.strip()[-2000:]}")
        counts = read_counts(simulation.stdout, ["conversions", "failures"])
        if counts["conversions"] == 0 and counts["failures"] == 0:
            raise BenchError(f"the testbench with {name} checked nothing")
        for key in totals:
            totals[key] += counts[key]
        failures += [f"{line} ({name})" for line in simulation.stdout.splitlines() if line.startswith("failure:")]
    return totals, failures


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
