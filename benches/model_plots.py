import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot", "fast_hot_low_supply"]

try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
except ImportError:
    pyplot = None


def read_table(path):
    with open(path) as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def plot_histogram(table, path):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(table["code"], table["dnl_lsb"], linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(table["code"], table["inl_lsb"], linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("Model at typical, code density of a ramp", fontsize=10)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_sweep(table, path):
    figure, axes = pyplot.subplots(figsize=(6, 3))
    frequencies = [value / 1e6 for value in table["frequency_hz"]]
    axes.plot(frequencies, table["sndr_db"], "o-", label="SNDR")
    axes.plot(frequencies, table["sfdr_db"], "s-", label="SFDR")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("dB")
    axes.set_title("Model at typical, -1 dBFS", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_spectrum(codes_path, path):
    codes = spectrum.read_record(codes_path)
    cycles = model_run.coherent_cycles(len(codes), model.FREQUENCY, 25e6 / model_run.CLOCKS_PER_SAMPLE)
    found = spectrum.analyse(codes, cycles)
    power = spectrum.one_sided_power(codes)
    signal = power[cycles]
    frequencies = [index * 2.5 / len(codes) for index in range(len(power))]
    levels = [10 * math.log10(max(value / signal, 1e-14)) for value in power]
    figure, axes = pyplot.subplots(figsize=(6, 3))
    axes.plot(frequencies[1:], levels[1:], linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model at typical, {len(codes)} samples: SNDR {found['sndr_db']:.1f} dB, "
                   f"SFDR {found['sfdr_db']:.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def read_corners(folder):
    found = {}
    for corner in CORNERS:
        table = folder / corner / "spec" / "values.csv"
        if not table.is_file():
            raise ValueError(f"no {table}, run make model-corners first")
        with open(table) as file:
            rows = {row["row"]: float(row["value"]) for row in csv.DictReader(file)}
        if "model_sndr" not in rows or "model_sfdr" not in rows:
            raise ValueError(f"{table} lacks model_sndr or model_sfdr")
        found[corner] = rows
    return found


def plot_corners(found, path):
    figure, axes = pyplot.subplots(figsize=(6, 3))
    names = list(found)
    places = range(len(names))
    axes.plot(places, [found[name]["model_sndr"] for name in names], "o", label="SNDR")
    axes.plot(places, [found[name]["model_sfdr"] for name in names], "s", label="SFDR")
    axes.axhline(54, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xticks(list(places), [name.replace("_", " ") for name in names], fontsize=8)
    axes.set_ylabel("dB")
    axes.set_title("Model at -1 dBFS near 1.2 MHz, parameters from block runs at each corner", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: model_plots.py FOLDER [OUTPUT]", file=sys.stderr)
        return 2
    if pyplot is None:
        print("model plots: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) == 3 else folder
    plots = [
        ("histogram", lambda path: plot_histogram(read_table(folder / "histogram.csv"), path)),
        ("sweep", lambda path: plot_sweep(read_table(folder / "sweep.csv"), path)),
        ("spectrum", lambda path: plot_spectrum(folder / "bench" / "spec" / "model" / "typical" / "sine.codes", path)),
        ("corners", lambda path: plot_corners(read_corners(folder / "corners"), path)),
    ]
    for name, plot in plots:
        path = output / f"model_{name}.png"
        try:
            plot(path)
        except (ValueError, KeyError, OSError, spectrum.SpectrumError, model_run.ModelError) as error:
            print(f"model plots: {name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
