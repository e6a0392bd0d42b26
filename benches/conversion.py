"""Whole-channel conversion bench: runs benches/conversion.sp at one corner and prints its figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_run  # noqa: E402

LEVELS = 8
FIRST_CLOCK = 13          # conversion 0 starts on this rising clock edge
CLOCKS = 10               # clocks a conversion
SAMPLE_CLOCK = 2          # sampling edge within a conversion
MEASURES = ("current_vdd", "current_refp", "current_refn", "volts_ibias")


class BenchError(Exception):
    pass


def read_data(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path}: no header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError(f"{path}: no data")
    return columns


def value_at(columns, name, time):
    times, values = columns["time"], columns[name]
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{name} is wanted at {time:g} s, outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (time - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def output_codes(columns, vdd):
    """(time, code) at the middle of every DONE pulse. A bit between 30% and 70% of VDD is an error."""
    times, done = columns["time"], columns["v(done)"]
    pulses, start = [], None
    for index, level in enumerate(done):
        if level > vdd / 2 and start is None:
            start = times[index]
        elif level <= vdd / 2 and start is not None:
            pulses.append((start + times[index]) / 2)
            start = None
    codes = []
    for time in pulses:
        code = 0
        for bit in range(10):
            level = value_at(columns, f"v(code{bit})", time)
            if 0.3 * vdd < level < 0.7 * vdd:
                raise BenchError(f"CODE{bit} is {level:.3f} V at {time:g} s, neither 0 nor 1")
            code |= (level > vdd / 2) << bit
        codes.append((time, code))
    return codes


def level_errors(codes, inputs):
    """|CODE + 0.5 - (512 + 512 x)| for each level, with x the input over the references."""
    if len(codes) != len(inputs):
        raise BenchError(f"{len(codes)} codes for {len(inputs)} levels")
    return [abs(code + 0.5 - (512 + 512 * x)) for code, x in zip(codes, inputs)]


def worst(errors):
    if not errors or not all(math.isfinite(error) for error in errors):
        raise BenchError("no level error to judge")
    return max(errors)


def sampled_inputs(columns, period):
    """x of each level at its sampling edge, from the pins and the references at the pins."""
    found = []
    for level in range(LEVELS):
        time = (FIRST_CLOCK + CLOCKS * level + SAMPLE_CLOCK) * period
        difference = value_at(columns, "v(inp)", time) - value_at(columns, "v(inn)", time)
        span = value_at(columns, "v(refp)", time) - value_at(columns, "v(refn)", time)
        if span <= 0:
            raise BenchError(f"REFP is not above REFN at {time:g} s")
        found.append(difference / span)
    return found


def measures(log):
    """name = value of the measures that the deck asks for; a missing or failed one is an error."""
    found = {}
    for name in MEASURES:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"the measure {name} is missing from the log")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BenchError(f"the measure {name} failed") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"the measure {name} is not finite")
    return found


def power_watts(found, vdd, refp, refn, ibias):
    """Power that the supply, the references and the bias source deliver; ngspice counts a source's
    current positive into its + terminal, so a source that delivers power has a negative current."""
    return -vdd * found["current_vdd"] - refp * found["current_refp"] - refn * found["current_refn"] + ibias * found["volts_ibias"]


def expanded(path, root):
    """The file with $ROOT filled in and the project's own .include files written out in place,
    since d_cosim reads the library path from the wrapper that instantiates it."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).split("\n"):
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and Path(match[1]).is_relative_to(root):
            lines += expanded(Path(match[1]), root)
        else:
            lines.append(line)
    return lines


def deck_text(root, header, netlist, step):
    """The deck with its own models and cells replaced by signoff's, and its maximum step set."""
    lines = expanded(root / "benches" / "conversion.sp", root)
    body, found = re.subn(r"(?m)^\.param step=\S+$", f".param step={step}", "\n".join(lines[1:]))
    if found != 1:
        raise BenchError(f"the deck sets its maximum step on {found} lines, not one")
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def run(root, folder, header, netlist, step):
    library = root / "build" / "cosim" / "outstep_cosim.so"
    if not library.is_file():
        raise BenchError(f"{library} is missing: run make cosim first")
    deck = folder / "conversion.cir"
    deck.write_text(deck_text(root, header, netlist, step))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "conversion.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)|simulation\(s\) aborted|Timestep too small|failed to load|Cannot open", log):
        raise BenchError(f"ngspice failed, see {folder / 'conversion.log'}")
    return log


# MODEL BESIDE THE TRANSISTORS
# The model takes its parameters from this bench's own block runs at the same corner. The transistor
# run is noiseless, so the model runs without noise, and with the deck's trim codes of zero.

def code_differences(model_codes, transistor_codes):
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise BenchError(f"{len(model_codes)} model codes for {len(transistor_codes)} transistor codes")
    return [abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes)]


def model_codes(folder, header, netlist, corner, inputs):
    folder.mkdir(parents=True, exist_ok=True)
    params = model_blocks.extract(header, netlist, folder / "blocks", corner, noise=False)
    params.update({name: 0.0 for name in model_blocks.NOISE_NAMES})
    params["seed"] = 1
    path = folder / "model.params"
    model_blocks.write_params(params, path)
    binary = model_run.build(folder)
    return model_run.run(binary, path, folder, model_run.Levels(list(inputs)), name="levels",
                         fclk=corner["fclk"], refp=corner["refp"], refn=corner["refn"])


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "conversion"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, fclk = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_FCLK"])
        log = run(root, folder, header, netlist, os.environ.get("OUTSTEP_STEP", "1n"))
        found = measures(log)
        power = power_watts(found, vdd, float(os.environ["SIGNOFF_REFP"]), float(os.environ["SIGNOFF_REFN"]),
                            float(os.environ["SIGNOFF_IBIAS"]))
        columns = read_data(folder / "conversion.data")
        codes = output_codes(columns, vdd)
        inputs = sampled_inputs(columns, 1 / fclk)
        errors = level_errors([code for _, code in codes], inputs)
        corner = model_blocks.corner_from_environment()
        modelled = model_codes(folder / "model", header, netlist, corner, inputs)
        differences = code_differences(modelled, [code for _, code in codes])
    except (BenchError, model_run.ModelError, model_blocks.BenchError, KeyError, OSError) as error:
        print(f"conversion bench: {error}", file=sys.stderr)
        return 1
    for level, ((_, code), x, model) in enumerate(zip(codes, inputs, modelled)):
        print(f"level{level}_code = {code}")
        print(f"level{level}_model = {model}")
        print(f"level{level}_ideal = {512 + 512 * x:.3f}")
    print(f"level_error_lsb = {worst(errors):.4f}")
    print(f"model_error_lsb = {max(differences)}")
    print(f"power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
