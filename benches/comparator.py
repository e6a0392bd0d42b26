import math
import os
import re
import subprocess
import sys
from pathlib import Path

TEMPLATE = Path(__file__).with_name("comparator_search.sp")
PLATES = Path(__file__).with_name("comparator_plates.sp")
OUTPUTS = Path(__file__).with_name("comparator_outputs.sp")
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BOUND_V = 0.064  # search range, about 9 sigma of the untrimmed offset
STEPS = 8  # 0.5 mV resolution over the range, an eighth of the 4 mV limit
WINDOW_V = 0.004  # trimmed searches, beyond the largest trim step of 2.2 mV
CYCLES = 1  # the first decision, within 0.04 mV of the fourth

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def build_deck(template, header, netlist_path, netlist_text, stdcells, vdd, fclk):
    for cell in ("comparator", "lvlshift"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist_text):
            raise BenchError(f"the netlist holds no {cell} subcircuit")

    # VB comes from the charge pump, started at twice VDD to save the pump's start-up
    if not re.search(r"(?im)^\.subckt\s+boost\s", netlist_text):
        raise BenchError("the netlist holds no boost subcircuit for VB")
    boost = "xboost clockb vdd vb 0 boost\n.ic v(vb)={2*vdd}"

    fields = {"HEADER": header, "NETLIST": netlist_path, "STDCELLS": stdcells, "BOOST": boost,
              "PLATES": str(PLATES), "OUTPUTS": str(OUTPUTS),
              "FCLK": repr(float(fclk)), "VDD": repr(float(vdd)), "CYCLES": str(CYCLES),
              "BOUND": repr(BOUND_V), "WINDOW": repr(WINDOW_V), "STEPS": str(STEPS)}
    deck = re.sub(r"@(\w+)@", lambda match: fields[match[1]], template)
    return deck


def parse_log(text):
    values = {}
    for name, value in re.findall(rf"(?m)^(search_\w+) = ({NUMBER})\s*$", text):
        values[name] = float(value)

    needed = ["search_offset_0", "search_code", "search_offset_2", "search_failed", "search_undecided",
              "search_widened", "search_done"]
    if missing := [name for name in needed if name not in values]:
        raise BenchError("the ngspice log lacks " + ", ".join(missing))
    if values["search_failed"] != 0:
        raise BenchError(f"{values['search_failed']:g} decisions could not be read from the transient")
    if values["search_undecided"] != 0:
        raise BenchError(f"{values['search_undecided']:g} decisions were still open when read")
    if any(not math.isfinite(value) for value in values.values()):
        raise BenchError("the ngspice log holds a value that is not finite")
    return values


def figures(values):
    limit_mv = (BOUND_V - 2 * BOUND_V / 2**STEPS) * 1e3
    offsets = {name: abs(value) * 1e3 for name, value in values.items() if name.startswith("search_offset_")}
    for name, offset in offsets.items():
        if offset >= limit_mv:
            raise BenchError(f"{name} lies at the edge of the +-{BOUND_V * 1e3:g} mV search")

    # The successive approximation stops between two codes, so the better of the pair is kept
    candidates = [offsets["search_offset_2"]]
    if "search_offset_3" in offsets:
        candidates.append(offsets["search_offset_3"])
    return {"offset_untrimmed_mv": offsets["search_offset_0"], "offset_trimmed_mv": min(candidates)}


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = os.environ["SIGNOFF_VDD"]
        fclk = os.environ["SIGNOFF_FCLK"]
        stdcells = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    except KeyError as error:
        print(f"comparator bench: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        Path(header).read_text()
        deck = build_deck(TEMPLATE.read_text(), header, netlist, Path(netlist).read_text(), stdcells, vdd, fclk)
        deck_path = folder / "comparator_search.sp"
        log_path = folder / "comparator_search.log"
        deck_path.write_text(deck)
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = log_path.read_text(errors="replace")
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}, see {log_path}")
        values = parse_log(text)
        results = figures(values)
    except (BenchError, OSError, ValueError) as error:
        print(f"comparator bench: {error}", file=sys.stderr)
        return 1

    print(f"trim code {values['search_code']:g}, {values['search_widened']:g} trimmed searches widened", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
