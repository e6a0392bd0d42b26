import os
import subprocess
import sys
from pathlib import Path

from summary import BenchError, read_counts

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/outstep_pkg.sv", "rtl/outstep_dual_edge.sv", "rtl/outstep_search.sv",
           "rtl/outstep_control.sv", "benches/reset_tb.sv"]


def run(folder, root=ROOT):
    """Builds and runs the reset test in Icarus; returns the bench's counts."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(root / name) for name in SOURCES],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stderr.strip()}")

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / "vvp.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}:\n{simulation.stderr.strip()}")
    counts = read_counts(simulation.stdout, ["checks", "unknown_outputs"])
    if counts["checks"] == 0:
        raise BenchError("the test checked nothing")
    for line in simulation.stdout.splitlines():
        if line.startswith("unknown:"):
            print(line, file=sys.stderr)
    return counts


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("reset test: give a run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        counts = run(Path(folder))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
