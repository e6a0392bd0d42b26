import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = 4096
FREQUENCY = 1.2e6
DBFS = -1.0
TRIM_CODES = range(-32, 32)
SEED = 1                 # the model's noise draws


class BenchError(Exception):
    pass


def corner_from(environment):
    try:
        return {
            "name": environment["SIGNOFF_CORNER"],
            "vdd": float(environment["SIGNOFF_VDD"]),
            "temp": float(environment["SIGNOFF_TEMP"]),
            "fclk": float(environment["SIGNOFF_FCLK"]),
            "refp": float(environment["SIGNOFF_REFP"]),
            "refn": float(environment["SIGNOFF_REFN"]),
            "ibias": float(environment["SIGNOFF_IBIAS"]),
        }
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise BenchError(f"a corner value is not a number: {error}") from None


def share_factors(source=model_run.SOURCES[-1]):
    """SHARE1 and SHARE2 as the model defines them, so the referral below cannot drift from it."""
    found = dict(re.findall(r"localparam real (SHARE[12]) = ([0-9.]+ / [0-9.]+);", Path(source).read_text()))
    if set(found) != {"SHARE1", "SHARE2"}:
        raise BenchError(f"{source} does not define SHARE1 and SHARE2 as a ratio")
    return {name: float(text.split("/")[0]) / float(text.split("/")[1]) for name, text in found.items()}


def trim_code(offset, step):
    """The code that leaves the least offset, as the trim search picks it."""
    if step == 0:
        return 0
    return min(TRIM_CODES, key=lambda code: (abs(offset + code * step), abs(code)))


def trim_codes(params):
    return (trim_code(params["comparator1_offset_v"], params["comparator1_trim_step_v"]),
            trim_code(params["comparator2_offset_v"], params["comparator2_trim_step_v"]))


def input_noise_lsb(params, refp, refn, shares):
    """rms of each noise source referred to the input, in LSB, following the model's equations.
    Stage-1 decision noise is corrected by the overrange search, so it stays out of the total."""
    lsb = (refp - refn) / 512
    gain = params["residue_gain"]
    noise = {
        "hold1": params["hold1_noise_v"],
        "comparator1": params["comparator1_noise_v"] / shares["SHARE1"],
        "amp": params["amp_noise_v"] / gain,
        "autozero": params["autozero_noise_v"] / gain,
        "hold2": params["hold2_noise_v"] / gain,
        "comparator2": params["comparator2_noise_v"] / shares["SHARE2"] / gain,
    }
    found = {name: value / lsb for name, value in noise.items()}
    found["total"] = math.sqrt(sum(value**2 for name, value in found.items() if name != "comparator1"))
    return found


def model_figures(params, params_path, folder, corner):
    """Runs the model on the coherent sine and returns its figures with the trim codes used."""
    for name in ("residue_gain", "hold1_noise_v", "hold2_noise_v", "amp_noise_v", "autozero_noise_v",
                 "comparator1_noise_v", "comparator2_noise_v", "comparator1_offset_v", "comparator2_offset_v",
                 "comparator1_trim_step_v", "comparator2_trim_step_v"):
        if name not in params:
            raise BenchError(f"the parameters lack {name}")
    rate = corner["fclk"] / model_run.CLOCKS_PER_SAMPLE
    cycles = model_run.coherent_cycles(SAMPLES, FREQUENCY, rate)
    trims = trim_codes(params)
    binary = model_run.build(folder)
    codes = model_run.run(binary, params_path, folder, model_run.Sine(SAMPLES, cycles, model_run.amplitude_of(DBFS)),
                          name="sine", fclk=corner["fclk"], refp=corner["refp"], refn=corner["refn"],
                          trim1=trims[0], trim2=trims[1])
    found = spectrum.analyse(codes, cycles)
    noise = input_noise_lsb(params, corner["refp"], corner["refn"], share_factors())
    figures = {"sndr_db": found["sndr_db"], "sfdr_db": found["sfdr_db"]}
    figures.update({f"noise_{name}_lsb": value for name, value in noise.items()})
    return figures, {"cycles": cycles, "frequency": cycles * rate / SAMPLES, "trims": trims}


def main():
    try:
        corner = corner_from(os.environ)
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2

    try:
        import model_blocks
        params = model_blocks.extract(header, netlist, folder / "blocks", corner, noise=True,
                                      mismatch_seed=model_blocks.LADDER_SEED)
        params["seed"] = SEED
        params_path = folder / "model.params"
        model_blocks.write_params(params, params_path)
    except Exception as error:
        print(f"model bench: the block extraction failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    try:
        figures, run = model_figures(params, params_path, folder, corner)
    except (BenchError, model_run.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"model at {corner['name']}: {SAMPLES} samples, {run['cycles']} cycles ({run['frequency'] / 1e6:.4f} MHz) "
          f"at {DBFS:g} dBFS, trim codes {run['trims'][0]} and {run['trims'][1]}, parameters in {params_path}",
          file=sys.stderr)
    print("noise figures are estimates from .noise, since ngspice's devices are silent in transient; "
          "stage-1 decision noise is corrected by the overrange and is left out of the total", file=sys.stderr)

    # SPECTRUM, THEN NOISE ESTIMATES FROM .NOISE
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
