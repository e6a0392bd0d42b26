import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in
           ("outstep_pkg.sv", "outstep_dual_edge.sv", "outstep_search.sv", "outstep_control.sv", "outstep_model.sv")]
TESTBENCH = ROOT / "benches" / "model_tb.sv"
CLOCKS_PER_SAMPLE = 10
CODES = 1024


class ModelError(Exception):
    pass


# STIMULI
@dataclass
class Sine:
    samples: int
    cycles: int          # whole cycles in the record, so the record is coherent
    amplitude: float     # share of full scale

    def arguments(self, fclk, folder):
        rate = fclk / CLOCKS_PER_SAMPLE
        return ["+mode=sine", f"+samples={self.samples}", f"+amplitude={self.amplitude!r}",
                f"+frequency={self.cycles * rate / self.samples!r}"]


@dataclass
class Ramp:
    samples: int
    start: float
    stop: float

    def arguments(self, fclk, folder):
        return ["+mode=ramp", f"+samples={self.samples}", f"+start={self.start!r}", f"+stop={self.stop!r}"]


@dataclass
class Levels:
    levels: list

    @property
    def samples(self):
        return len(self.levels)

    def arguments(self, fclk, folder):
        path = folder / "levels.txt"
        path.write_text("".join(f"{level!r}\n" for level in self.levels))
        return ["+mode=levels", f"+levels={path}"]


def coherent_cycles(samples, frequency, rate):
    """Odd cycle count nearest to frequency, prime to a power-of-two record so every code is visited."""
    if samples < 4 or not 0 < frequency < rate / 2:
        raise ModelError(f"no coherent sine at {frequency:g} Hz in {samples} samples at {rate:g} S/s")
    target = frequency * samples / rate
    candidates = [cycles for cycles in range(1, samples // 2) if math.gcd(cycles, samples) == 1]
    return min(candidates, key=lambda cycles: (abs(cycles - target), cycles))


def amplitude_of(dbfs):
    return 10 ** (dbfs / 20)


def read_params(path):
    """The parameter file as a dict, lists for the tap errors; the model itself checks it in full."""
    params = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        line = line.split("#")[0]
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: a value is not a number") from None
        if not equals or not name.strip() or not values:
            raise ModelError(f"{path}:{number}: expected name = value")
        params[name.strip()] = values if name.strip().startswith("tap") else values[0]
    return params


# BUILD
def build(folder):
    """The Verilator binary of the testbench in folder, built again when a source is newer."""
    folder = Path(folder)
    binary = folder / "obj" / "model_tb"
    sources = SOURCES + [TESTBENCH]
    if binary.is_file() and binary.stat().st_mtime > max(source.stat().st_mtime for source in sources):
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-PINCONNECTEMPTY", "--no-sched-zero-delay",
               "--timescale", "1ns/1ps", "--top-module", "model_tb", "--Mdir", str(folder / "obj"),
               "-o", "model_tb", "--build-jobs", "1", "-CFLAGS", "-O1", *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"Verilator failed, see {folder / 'verilator.log'}")
    return binary


# RUN
def read_codes(path, samples):
    lines = Path(path).read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) != samples:
        raise ModelError(f"{path}: {len(lines)} codes for {samples} samples")
    codes = []
    for number, line in enumerate(lines, 1):
        if not line.strip().isdigit():
            raise ModelError(f"{path}:{number}: {line!r} is not a code")
        code = int(line)
        if code >= CODES:
            raise ModelError(f"{path}:{number}: {code} is beyond 10 bits")
        codes.append(code)
    return codes


def run(binary, params, folder, stimulus, name="model", fclk=25e6, refp=1.4, refn=0.4, trim1=0, trim2=0):
    """Codes of the model for one stimulus, one a sample in order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(params).is_file():
        raise ModelError(f"no parameter file {params}")
    codes_path = folder / f"{name}.codes"
    codes_path.unlink(missing_ok=True)
    command = [str(binary), f"+params={params}", f"+codes={codes_path}", f"+fclk={fclk!r}",
               f"+refp={refp!r}", f"+refn={refn!r}", f"+trim1={trim1}", f"+trim2={trim2}",
               *stimulus.arguments(fclk, folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "%Error" in log or "%Fatal" in log:
        lines = [line for line in log.split("\n") if "outstep_model" in line or "model_tb" in line]
        raise ModelError(lines[0].strip() if lines else f"the model stopped, see {folder / (name + '.log')}")
    if not codes_path.is_file():
        raise ModelError(f"the model wrote no codes, see {folder / (name + '.log')}")
    return read_codes(codes_path, stimulus.samples)
