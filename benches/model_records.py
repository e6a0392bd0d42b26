import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

LIMITS = model_run.ROOT / "signoff" / "outstep.limits.toml"
CODES_PER_BIN = 64
RAMP_SPAN = 1.004              # share of full scale at each end, so both end codes fill
SWEEP_SAMPLES = 4096
SWEEP_FREQUENCIES = [0.1e6, 0.3e6, 0.6e6, 0.9e6, 1.2e6, 1.245e6]


def typical_corner():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    found = [corner for corner in corners if corner["name"] == "typical"]
    if len(found) != 1:
        raise model.BenchError(f"{LIMITS} has no single typical corner")
    return found[0]["params"]


def transfer(codes):
    """DNL and INL in LSB of codes 1 to 1022 from a ramp's code density, with end-point INL."""
    counts = np.bincount(np.asarray(codes), minlength=model_run.CODES)
    if len(counts) != model_run.CODES:
        raise model.BenchError("a code lies beyond 10 bits")
    inner = counts[1:-1]
    if inner.mean() < CODES_PER_BIN:
        raise model.BenchError(f"{inner.mean():.1f} samples a code, fewer than {CODES_PER_BIN}")
    if counts[0] == 0 or counts[-1] == 0:
        raise model.BenchError("the ramp does not reach both end codes")
    width = inner.mean()
    dnl = inner / width - 1

    # The lower edge of code k is the count of samples below it, so edges run from code 1 to 1023
    edges = np.cumsum(counts)[:-1]
    line = edges[0] + (edges[-1] - edges[0]) * np.arange(len(edges)) / (len(edges) - 1)
    inl = ((edges - line) / width)[:-1]
    return counts, dnl, inl


def histogram(params, folder, binary, corner):
    trims = model.trim_codes(model_run.read_params(params))
    samples = int(np.ceil(CODES_PER_BIN * model_run.CODES * RAMP_SPAN * 1.02))
    codes = model_run.run(binary, params, folder, model_run.Ramp(samples, -RAMP_SPAN, RAMP_SPAN), name="ramp",
                          fclk=corner["fclk"], refp=corner["refp"], refn=corner["refn"], trim1=trims[0], trim2=trims[1])
    counts, dnl, inl = transfer(codes)
    with open(folder / "histogram.csv", "w") as file:
        file.write("code,count,dnl_lsb,inl_lsb\n")
        for code in range(1, model_run.CODES - 1):
            file.write(f"{code},{counts[code]},{dnl[code - 1]:.4f},{inl[code - 1]:.4f}\n")
    figures = {
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "inl_max_lsb": float(np.abs(inl).max()),
        "missing_codes": int(np.sum(counts[1:-1] == 0)),
        "samples_per_code": float(counts[1:-1].mean()),
    }
    return figures, f"{samples} ramp samples from {-RAMP_SPAN} to {RAMP_SPAN} of full scale, trim codes {trims}"


def sweep(params, folder, binary, corner):
    trims = model.trim_codes(model_run.read_params(params))
    rate = corner["fclk"] / model_run.CLOCKS_PER_SAMPLE
    figures = {}
    with open(folder / "sweep.csv", "w") as file:
        file.write("frequency_hz,cycles,sndr_db,sfdr_db\n")
        for frequency in SWEEP_FREQUENCIES:
            cycles = model_run.coherent_cycles(SWEEP_SAMPLES, frequency, rate)
            stimulus = model_run.Sine(SWEEP_SAMPLES, cycles, model_run.amplitude_of(model.DBFS))
            codes = model_run.run(binary, params, folder, stimulus, name=f"sine_{cycles}", fclk=corner["fclk"],
                                  refp=corner["refp"], refn=corner["refn"], trim1=trims[0], trim2=trims[1])
            found = spectrum.analyse(codes, cycles)
            actual = cycles * rate / SWEEP_SAMPLES
            file.write(f"{actual:.1f},{cycles},{found['sndr_db']:.3f},{found['sfdr_db']:.3f}\n")
            label = f"{actual / 1e6:.3f}".replace(".", "p")
            figures[f"sndr_db_{label}mhz"] = found["sndr_db"]
            figures[f"sfdr_db_{label}mhz"] = found["sfdr_db"]
    return figures, f"{SWEEP_SAMPLES} samples a frequency at {model.DBFS:g} dBFS, trim codes {trims}"


def main():
    parser = argparse.ArgumentParser(description="Long model records at the typical corner")
    parser.add_argument("record", choices=["histogram", "sweep"])
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    try:
        corner = typical_corner()
        binary = model_run.build(folder)
        record = histogram if arguments.record == "histogram" else sweep
        figures, about = record(Path(arguments.params).resolve(), folder, binary, corner)
    except (model.BenchError, model_run.ModelError, spectrum.SpectrumError, OSError, KeyError) as error:
        print(f"model {arguments.record}: {error}", file=sys.stderr)
        return 1

    lines = [f"# model at typical, parameters from {arguments.params}, {about}"]
    lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    (folder / f"{arguments.record}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
