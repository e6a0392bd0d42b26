import argparse
import math
import sys

import numpy as np

MIN_SAMPLES = 256


class SpectrumError(Exception):
    pass


def one_sided_power(record):
    """Power of each bin from 0 to Nyquist of a real record, with the mean removed. Bins between DC
    and Nyquist carry their mirror image too, so they count twice and the Nyquist bin once."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or len(values) < MIN_SAMPLES:
        raise SpectrumError(f"a record needs at least {MIN_SAMPLES} samples, this one has {values.size}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    count = len(values)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    return power


def analyse(record, cycles):
    """SNDR and SFDR in dB of a coherently sampled sine of `cycles` whole periods in the record,
    with no window. The largest tone must sit exactly in the signal's bin."""
    power = one_sided_power(record)
    count = len(record)
    if not 0 < cycles < count / 2 or cycles != int(cycles):
        raise SpectrumError(f"{cycles} cycles cannot be coherent in {count} samples")
    cycles = int(cycles)
    if math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {count} samples, so codes repeat")
    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    largest = int(np.argmax(power))
    if largest != cycles or signal <= 0:
        raise SpectrumError(f"the largest tone is in bin {largest}, not in the signal's bin {cycles}")

    # Leakage from a sine that is not coherent fills the next bins
    if signal * 1e-3 < max(power[cycles - 1], power[cycles + 1] if cycles + 1 < len(power) else 0.0):
        raise SpectrumError(f"bins beside the signal's bin {cycles} hold over -30 dBc, so the record is not coherent")

    noise = rest.sum()
    spur_bin = int(np.argmax(rest))
    if noise <= 0:
        raise SpectrumError("the record holds no noise or distortion at all")
    return {
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(signal / rest[spur_bin]),
        "spur_bin": spur_bin,
    }


def read_record(path):
    values = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            text = line.strip()
            if not text:
                continue
            try:
                values.append(float(text))
            except ValueError:
                raise SpectrumError(f"{path}:{number}: {text!r} is not a number") from None
    return values


def main():
    parser = argparse.ArgumentParser(description="SNDR and SFDR of a coherent record, one sample a line")
    parser.add_argument("record")
    parser.add_argument("--cycles", type=int, required=True)
    arguments = parser.parse_args()
    try:
        found = analyse(read_record(arguments.record), arguments.cycles)
    except (SpectrumError, OSError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {found['sndr_db']:.3f}")
    print(f"sfdr_db = {found['sfdr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
