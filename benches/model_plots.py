import csv
import sys
from pathlib import Path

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


def main():
    if len(sys.argv) != 2:
        print("usage: model_plots.py FOLDER", file=sys.stderr)
        return 2
    if pyplot is None:
        print("model plots: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    folder = Path(sys.argv[1])
    made = 0
    for name, plot in (("histogram", plot_histogram), ("sweep", plot_sweep)):
        table = folder / f"{name}.csv"
        if not table.is_file():
            print(f"model plots: no {table}, run make model-{name} first", file=sys.stderr)
            continue
        try:
            plot(read_table(table), folder / f"{name}.png")
        except (ValueError, KeyError) as error:
            print(f"model plots: {table}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {folder / (name + '.png')}")
        made += 1
    return 0 if made else 1


if __name__ == "__main__":
    sys.exit(main())
