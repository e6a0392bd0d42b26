"""Parameters of the channel model from short block runs at one corner."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESAMP = ROOT / "blocks" / "resamp.sp"
BOLTZMANN = 1.380649e-23
TAPS = 65
SENTINEL = 1e29            # decks start every measure at 1e30
TRIALS = 9                 # comparator bisection steps
BOUND_V = 0.008            # code 0 bracket, as in the comparator alone
BOUND_CODE4_V = 0.020      # code +4 bracket, four trim steps of up to 2.2 mV beyond it
TRIM_CODE = 4
NOISE_FLOOR_HZ = 1e5       # auto-zero removes what changes slower than the 320 ns to stage 2's sample
LADDER_SEED = 1            # the model bench's mismatch draw of stage 1's ladder, and the next of stage 2's
PORT_HZ = 100e9            # hold ports are read far above their switches' corners

NAMES = ["hold1_noise_v", "hold2_noise_v", "tap1_error_v", "tap2_error_v",
         "comparator1_offset_v", "comparator2_offset_v", "comparator1_trim_step_v", "comparator2_trim_step_v",
         "comparator1_noise_v", "comparator2_noise_v", "residue_gain", "residue_tau_s", "amp_noise_v",
         "autozero_noise_v", "seed"]
LISTS = {"tap1_error_v", "tap2_error_v"}
NOISE_NAMES = ("hold1_noise_v", "hold2_noise_v", "comparator1_noise_v", "comparator2_noise_v", "amp_noise_v",
               "autozero_noise_v")    # the parameters of the noise runs, which noise=False leaves out

SOURCES = {
    "hold1_noise_v": "model_noise.sp, .noise of two th in track across C_H, at least 2kT/C of the port",
    "hold2_noise_v": "model_noise.sp, .noise of two sh2 in track across C_H2, at least 2kT/C of the port",
    "tap1_error_v": "model_ladder.sp, operating point of stage 1's drawn loop, no mismatch",
    "tap2_error_v": "model_ladder.sp, operating point of stage 2's drawn loop, no mismatch",
    "comparator1_offset_v": "model_comparator.sp, bisection at trim code 0 with stage-1 plates",
    "comparator2_offset_v": "model_comparator.sp, bisection at trim code 0 with stage-2 plates",
    "comparator1_trim_step_v": "model_comparator.sp, offsets at trim codes 0 and +4 with stage-1 plates",
    "comparator2_trim_step_v": "model_comparator.sp, stage 1's step, since the trim acts inside the same cell",
    "comparator1_noise_v": "model_noise.sp estimate, input-referred density of the integrating input pair "
                           "through an integrator of the integration time from model_comparator.sp",
    "comparator2_noise_v": "model_noise.sp estimate, the same cell and integration time as stage 1",
    "residue_gain": "model_amp.sp, output at stage 2's sampling over the residue, less the first-order shortfall",
    "residue_tau_s": "model_amp.sp, first-order time constant from the late or pre-kick output",
    "amp_noise_v": "model_noise.sp estimate, .noise of the amplifier in amplify with stage 2 in track, "
                   "differential output from 100 kHz to 10 GHz",
    "autozero_noise_v": "model_noise_autozero.sp estimate, .noise of the auto-zero phase across both C_in, "
                        "plates held through tap 32, times C_in/C_f",
    "seed": "the model's own random draws",
}


FAILURE = re.compile(r"(?mi)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                     r"unable to open input file|cannot open|^too (few|many) parameters for subcircuit|singular matrix")


class BenchError(Exception):
    pass


# CORNER

def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    corner = {"name": environment.get("SIGNOFF_CORNER", "")}
    if not corner["name"]:
        raise BenchError("SIGNOFF_CORNER is not set")
    for key in ("vdd", "temp", "fclk", "refp", "refn", "ibias"):
        text = environment.get(f"SIGNOFF_{key.upper()}", "")
        try:
            corner[key] = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{key.upper()} is {text!r}, not a number") from None
        if not math.isfinite(corner[key]):
            raise BenchError(f"SIGNOFF_{key.upper()} is not finite")
    return corner


# RUNS

def deck_text(name, header, netlist, fields=None):
    """A deck with signoff's models and cells included after its title and its @FIELDS@ filled in."""
    lines = (ROOT / "benches" / f"model_{name}.sp").read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = "\n".join(lines[1:])
    fields = fields or {}

    def fill(match):
        if match[1] not in fields:
            raise BenchError(f"model_{name}.sp asks for @{match[1]}@, which is not given")
        return str(fields[match[1]])

    body = re.sub(r"@(\w+)@", fill, body)
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def run_deck(name, folder, header, netlist, fields=None):
    """Runs one deck in the folder and returns its log and ngspice's CPU seconds."""
    deck = Path(folder) / f"model_{name}.cir"
    deck.write_text(deck_text(name, header, netlist, fields))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (Path(folder) / f"model_{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise BenchError(f"ngspice failed on model_{name}, see {deck.with_suffix('.log')}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, seconds


def values(log, name, count):
    """The numbers of the line "name = a b ...", which must be count finite, measured values."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", log)
    if not found:
        raise BenchError(f"the log lacks {name}")
    if len(found) > 1:
        raise BenchError(f"the log has {name} {len(found)} times")
    words = found[-1].split()
    if len(words) != count:
        raise BenchError(f"{name} has {len(words)} values, not {count}")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{name} holds {found[-1].strip()!r}, not numbers") from None
    for number in numbers:
        if not math.isfinite(number) or abs(number) >= SENTINEL:
            raise BenchError(f"a measure of {name} failed")
    return numbers


def value(log, name):
    return values(log, name, 1)[0]


# LADDER

def tap_errors(taps):
    """Error of each differential level (tap k against tap 64 - k) from (k - 32)/32 of the span at the pins."""
    if len(taps) != TAPS:
        raise BenchError(f"{len(taps)} taps, not {TAPS}")
    span = taps[64] - taps[0]
    if span <= 0:
        raise BenchError("the top tap is not above the bottom one")
    return [(taps[k] - taps[64 - k]) - (k - 32) / 32 * span for k in range(TAPS)]


def ladder(log):
    return tap_errors([value(log, f"ladder_tap_{k}") for k in range(TAPS)])


def mismatch_header(header, seed, path):
    """signoff's header with the kit's mismatch switched on and the given seed.

    The kit draws mismatch while the deck is parsed, so the seed must be the header's own option.
    """
    text = Path(header).read_text()
    text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^(\.option\b.*\bseed\s*=\s*)\d+", rf"\g<1>{int(seed)}", text)
    if switched != 1 or seeded != 1:
        raise BenchError(f"{header} does not set MC_MM_SWITCH=0 and one seed option")
    Path(path).write_text(text)
    return str(path)


# RESIDUE AMPLIFIER

def residue_fit(residue, kick, held, late, kick_time, amplify_time):
    """Gain and time constant of a first-order step that meets the output at stage 2's sampling.

    The tau is the one that takes the late value to the sampled one. Where the sampled output lies at or
    above the late value (the kick of stage 2's connection decays from above), the tau comes from the
    output just before that kick. The gain is then set so that the step meets the sampled value exactly.
    """
    if residue == 0 or amplify_time <= 0 or not 0 < kick_time < amplify_time:
        raise BenchError("the residue step or its times are not usable")
    gains = [output / residue for output in (kick, held, late)]
    if min(gains) <= 0:
        raise BenchError("the outputs do not all follow the residue's sign")
    at_kick, sampled, settled = gains
    if sampled < settled:
        tau = amplify_time / math.log(settled / (settled - sampled))
    elif at_kick < settled:
        tau = kick_time / math.log(settled / (settled - at_kick))
    else:
        raise BenchError("the output before stage 2 connects is already beyond its late value")
    return sampled / (1 - math.exp(-amplify_time / tau)), tau


def amplifier(log):
    input_p, input_n = values(log, "amp_input", 2)
    tap_p, tap_n = values(log, "amp_tap", 2)
    residue = (tap_p - tap_n) - (input_p - input_n)
    kick, held, late, sample = [(lambda pair: pair[0] - pair[1])(values(log, name, 2))
                                for name in ("amp_kick", "amp_held", "amp_late", "amp_sample")]
    az_fall, trk2_rise, trk2_fall = values(log, "amp_times", 3)
    gain, tau = residue_fit(residue, kick, held, late, trk2_rise - az_fall, trk2_fall - az_fall)
    check = {"amp_gain_8t_error_pct": 100 * (abs(sample / residue) / 16 - 1),
             "amp_boost_v": value(log, "amp_boost"), "amp_time_s": trk2_fall - az_fall}
    return gain, tau, check


# COMPARATOR

def comparator(log):
    if value(log, "comparator_failed") != 0:
        raise BenchError("a comparator decision could not be read")
    if value(log, "comparator_undecided") != 0:
        raise BenchError("a comparator decision was still open when read")
    offsets = {}
    for side, bound in (("1", BOUND_V), ("4", BOUND_CODE4_V), ("2", BOUND_V)):
        offset, width = values(log, f"comparator_offset_{side}", 2)
        if abs(offset) >= bound - width:
            raise BenchError(f"comparator offset {side} lies at the edge of its +-{bound * 1e3:g} mV bracket")
        offsets[side] = offset
    integration = value(log, "comparator_integration")
    if not 0 < integration < 5e-9:
        raise BenchError(f"the integration time {integration:g} s is not usable")
    return offsets["1"], (offsets["4"] - offsets["1"]) / TRIM_CODE, offsets["2"], integration


def integrator_noise(frequencies, densities, integration):
    """rms of a density (V^2/Hz) seen through an integrator of the given time, |sinc(pi f T)|^2."""
    if len(frequencies) < 2 or len(frequencies) != len(densities):
        raise BenchError("the comparator's noise spectrum is empty")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BenchError("the comparator's noise spectrum is not in rising frequency")
    if any(not math.isfinite(d) or d < 0 for d in densities):
        raise BenchError("the comparator's noise density is negative or not finite")

    def weighted(frequency, density):
        x = math.pi * frequency * integration
        return density * (math.sin(x) / x) ** 2 if x else density

    points = [weighted(f, d) for f, d in zip(frequencies, densities)]
    total = sum((f2 - f1) * (p1 + p2) / 2 for f1, f2, p1, p2 in zip(frequencies, frequencies[1:], points, points[1:]))
    return math.sqrt(total)


def read_spectrum(path):
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["frequency", "inoise_spectrum"]:
        raise BenchError(f"{path}: no header of frequency and inoise_spectrum")
    frequencies, densities = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            frequency, density = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"{path}:{number}: not two numbers") from None
        frequencies.append(frequency)
        densities.append(density)
    return frequencies, densities


# NOISE

def noise_totals(text):
    """Integrated noise (V^2, ngspice's sqrnoise) of every generator in a printed noise summary."""
    found = {}
    for name, number in re.findall(r"(?m)^(onoise_total\S*)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(number)
        except ValueError:
            raise BenchError(f"{name} is {number!r}, not a number") from None
    if "onoise_total" not in found:
        raise BenchError("the noise summary lacks onoise_total")
    if not math.isfinite(found["onoise_total"]) or found["onoise_total"] <= 0:
        raise BenchError(f"the integrated output noise is {found['onoise_total']:g} V^2")
    return found


def device_noise(totals, prefixes):
    """Sum over the MOSFETs under the given instance paths, without their part entries."""
    total = 0.0
    for name, number in totals.items():
        match = re.fullmatch(r"onoise_total\.m\.(.+)\.msky130_fd_pr__\w+", name)
        if match and match[1].startswith(tuple(prefixes)):
            total += number
    return total


def hold_noise(simulated, port_imaginary, frequency, temperature):
    """Differential sampled noise, V rms: the larger of .noise and 2kT/C of one side's port.

    The switches carry no current in track, so they are in thermal equilibrium and the noise across the
    port integrates to kT/C, with C the port's capacitance at high frequency. The kit reads a fully-on
    thick-oxide switch low or negative, so the .noise figure is kept only where it is larger.
    """
    if port_imaginary <= 0 or frequency <= 0:
        raise BenchError("the hold port does not look capacitive")
    capacitance = 1 / (2 * math.pi * frequency * port_imaginary)
    equilibrium = 2 * BOLTZMANN * (temperature + 273.15) / capacitance
    return math.sqrt(max(simulated, equilibrium)), capacitance


def input_feedback_ratio(path=RESAMP):
    """C_in/C_f of the residue amplifier, from the unit counts of XCINP and XCFP."""
    text = Path(path).read_text()
    units = {}
    for name in ("XCINP", "XCFP"):
        lines = re.findall(rf"(?im)^{name}\s.*$", text)
        if len(lines) != 1:
            raise BenchError(f"{path} has {len(lines)} {name} lines, not one")
        match = re.search(r"(?i)\sm\s*=\s*([^\s;]+)", lines[0])
        try:
            units[name] = float(match[1])
        except (TypeError, ValueError):
            raise BenchError(f"{path}: no unit count in {lines[0].strip()!r}") from None
        if not math.isfinite(units[name]) or units[name] <= 0:
            raise BenchError(f"{path}: {name} has {units[name]:g} units")
    return units["XCINP"] / units["XCFP"]


def autozero_noise(text, ratio):
    """Differential output noise, V rms, from the noise held across both C_in when auto-zero ends."""
    return math.sqrt(noise_totals(text)["onoise_total"]) * ratio


def noise_figures(folder, log, temperature, integration):
    hold1_port, hold2_port = values(log, "noise_port_imag", 2)
    drains = values(log, "noise_op", 6)[:2]
    if abs(drains[0] - drains[1]) > 1e-3:
        raise BenchError(f"the comparator's pair is not balanced (XP {drains[0]:g} V, XN {drains[1]:g} V)")
    hold1 = noise_totals((Path(folder) / "model_noise_hold1.txt").read_text())
    hold2 = noise_totals((Path(folder) / "model_noise_hold2.txt").read_text())
    amp = noise_totals((Path(folder) / "model_noise_amp.txt").read_text())
    hold1_v, hold1_c = hold_noise(hold1["onoise_total"], hold1_port, PORT_HZ, temperature)
    hold2_v, hold2_c = hold_noise(device_noise(hold2, ["xsh2p.", "xsh2n."]), hold2_port, PORT_HZ, temperature)
    frequencies, densities = read_spectrum(Path(folder) / "model_noise_comparator.data")
    check = {"hold1_capacitance_f": hold1_c, "hold2_capacitance_f": hold2_c,
             "hold1_simulated_v": math.sqrt(hold1["onoise_total"])}
    return {"hold1_noise_v": hold1_v, "hold2_noise_v": hold2_v, "amp_noise_v": math.sqrt(amp["onoise_total"]),
            "comparator1_noise_v": integrator_noise(frequencies, densities, integration),
            "comparator2_noise_v": integrator_noise(frequencies, densities, integration)}, check


# EXTRACTION

def extract(header, netlist, folder, corner, noise=True, report=None, mismatch_seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = {} if report is None else report
    report["cpu_s"] = {}

    # Both stages are the same drawn loop, so without mismatch one run serves both.
    report["sources"] = {}
    if mismatch_seed is None:
        log, report["cpu_s"]["ladder"] = run_deck("ladder", folder, header, netlist)
        taps1 = ladder(log)
        taps2 = list(taps1)
    else:
        report["cpu_s"]["ladder"] = 0.0
        taps = []
        for stage, seed in ((1, int(mismatch_seed)), (2, int(mismatch_seed) + 1)):
            stage_folder = folder / f"ladder{stage}"
            stage_folder.mkdir(exist_ok=True)
            stage_header = mismatch_header(header, seed, stage_folder / "header.spice")
            log, seconds = run_deck("ladder", stage_folder, stage_header, netlist)
            report["cpu_s"]["ladder"] += seconds
            taps.append(ladder(log))
            name = f"tap{stage}_error_v"
            report["sources"][name] = SOURCES[name].replace("no mismatch", f"mismatch of seed {seed}")
        taps1, taps2 = taps

    log, report["cpu_s"]["comparator"] = run_deck(
        "comparator", folder, header, netlist,
        {"TRIALS": TRIALS, "BOUND": f"{BOUND_V * 1e3:g}m", "BOUND4": f"{BOUND_CODE4_V * 1e3:g}m"})
    offset1, step, offset2, integration = comparator(log)

    log, report["cpu_s"]["amp"] = run_deck("amp", folder, header, netlist)
    gain, tau, check = amplifier(log)
    report.update(check)

    params = {"tap1_error_v": taps1, "tap2_error_v": taps2,
              "comparator1_offset_v": offset1, "comparator2_offset_v": offset2,
              "comparator1_trim_step_v": step, "comparator2_trim_step_v": step,
              "residue_gain": gain, "residue_tau_s": tau}
    if noise:
        log, report["cpu_s"]["noise"] = run_deck("noise", folder, header, netlist,
                                                 {"FLOOR": f"{NOISE_FLOOR_HZ:g}", "PORT": f"{PORT_HZ:g}"})
        figures, check = noise_figures(folder, log, corner["temp"], integration)
        params.update(figures)
        report.update(check)

        ratio = input_feedback_ratio()
        _, report["cpu_s"]["noise_autozero"] = run_deck("noise_autozero", folder, header, netlist,
                                                        {"FLOOR": f"{NOISE_FLOOR_HZ:g}"})
        summary = (folder / "model_noise_autozero.txt").read_text()
        params["autozero_noise_v"] = autozero_noise(summary, ratio)
        report["input_feedback_ratio"] = ratio
    report["integration_s"] = integration
    return params


def write_params(params, path, sources=None):
    sources = SOURCES | (sources or {})
    lines = []
    for name in NAMES:
        if name not in params:
            continue
        number = params[name]
        lines.append(f"# {sources[name]}")
        if name in LISTS:
            if len(number) != TAPS or not all(math.isfinite(item) for item in number):
                raise BenchError(f"{name} needs {TAPS} finite values")
            lines.append(f"{name} = " + " ".join(f"{item:.6e}" for item in number))
        elif name == "seed":
            lines.append(f"seed = {int(number)}")
        else:
            if not math.isfinite(number):
                raise BenchError(f"{name} is not finite")
            lines.append(f"{name} = {number:.6e}")
    if unknown := sorted(set(params) - set(NAMES)):
        raise BenchError("unknown parameters: " + ", ".join(unknown))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        corner = corner_from_environment()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        report = {}
        params = extract(header, netlist, folder, corner, report=report, mismatch_seed=LADDER_SEED)
        write_params(params, folder / "model.params", report["sources"])
    except KeyError as error:
        print(f"model_blocks: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (BenchError, OSError, ValueError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        if name in params:
            number = max(abs(item) for item in params[name]) if name in LISTS else params[name]
            print(f"{name} = {number:.6e}")
    for name in ("amp_gain_8t_error_pct", "amp_boost_v", "amp_time_s", "integration_s",
                 "hold1_capacitance_f", "hold2_capacitance_f", "hold1_simulated_v", "input_feedback_ratio"):
        print(f"{name} = {report[name]:.6e}")
    for run, seconds in report["cpu_s"].items():
        print(f"cpu_{run}_s = {seconds:.2f}")
    noiseless = sum(seconds for run, seconds in report["cpu_s"].items() if not run.startswith("noise"))
    print(f"cpu_noiseless_s = {noiseless:.2f}")
    print(f"cpu_total_s = {sum(report['cpu_s'].values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
