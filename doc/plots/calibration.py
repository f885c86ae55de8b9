import argparse
import math
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

from plot_shared import CORNER_STYLES, PlotError, read_lines, run

TRIALS = 6

# the sequencer's STEP_COUNT_TARGET, a trial whose step reaches it keeps its bit
KEEP_COUNTS = 127

def read_whole(path, lines, name, low, high):
    values = []
    for number, line in enumerate(lines, 1):
        match = re.match(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        if not re.fullmatch(r"-?\d+", match.group(1)):
            raise PlotError(f"{path}:{number}: '{match.group(1)}' is not a whole number")
        values.append(int(match.group(1)))
    if not values:
        raise PlotError(f"{path}: no figure {name}")
    if any(value != values[0] for value in values):
        raise PlotError(f"{path}: {name} is printed with different values")
    if not low <= values[0] <= high:
        raise PlotError(f"{path}: {name} is {values[0]}, not from {low} to {high}")
    return values[0]


def model_search(path):
    lines = read_lines(path)
    codes = [read_whole(path, lines, f"trial_{k}_code", 0, 63) for k in range(1, TRIALS + 1)]
    counts = [read_whole(path, lines, f"trial_{k}_counts", 0, 10000) for k in range(1, TRIALS + 1)]
    searched = read_whole(path, lines, "trim_code", 0, 63)
    return codes, counts, searched


# the table and the searched code of the record that runs/full_search.tcl writes
def transistor_search(path):
    lines = read_lines(path)
    searched = None
    rows = None
    for number, line in enumerate(lines, 1):
        if line.startswith("Searched trim code"):
            match = re.fullmatch(r"Searched trim code\s+(\d+)\s*", line)
            if not match:
                raise PlotError(f"{path}:{number}: expected 'Searched trim code N'")
            searched = int(match.group(1))
        elif re.match(r"^Trial\s+Code\s+First trip\s+Step\b", line):
            rows = []
        elif rows is not None and line.strip():
            match = re.fullmatch(r"(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(yes|no)\s+(yes|no)\s*", line)
            if not match:
                raise PlotError(f"{path}:{number}: expected a trial's row")
            try:
                step = float(match.group(4))
            except ValueError:
                raise PlotError(f"{path}:{number}: step '{match.group(4)}' is not a number")
            if not math.isfinite(step):
                raise PlotError(f"{path}:{number}: step is not finite")
            rows.append((int(match.group(1)), int(match.group(2)), step))
    if searched is None or not 0 <= searched <= 63:
        raise PlotError(f"{path}: no searched trim code from 0 to 63")
    if rows is None or [row[0] for row in rows] != list(range(1, TRIALS + 1)):
        raise PlotError(f"{path}: the table does not give trials 1 to {TRIALS}")
    if any(not 0 <= row[1] <= 63 for row in rows):
        raise PlotError(f"{path}: a trial's code is not from 0 to 63")
    return [row[1] for row in rows], [row[2] for row in rows], searched


def main():
    parser = argparse.ArgumentParser(description="trim codes and step counts of the calibration search")
    parser.add_argument("--model", nargs=2, action="append", required=True, metavar=("CORNER", "MODEL_LOG"),
                        help="model_run.log of the model bench at a corner")
    parser.add_argument("--transistor", help="record of the trim search on transistors at typical")
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args()

    searches = [(f"model, {name}", CORNER_STYLES.get(name, {"color": f"C{index + 4}", "marker": "o"}),
                 model_search(path)) for index, (name, path) in enumerate(arguments.model)]
    transistor = transistor_search(arguments.transistor) if arguments.transistor else None

    plt.rcParams.update({"font.size": 9})
    figure, (code_axes, count_axes) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100)
    trials = list(range(1, TRIALS + 1))
    ends = trials + [TRIALS + 1]
    for label, style, (codes, counts, searched) in searches:
        code_axes.plot(ends, codes + [searched], linewidth=1.2, markersize=4, label=label, **style)
        count_axes.plot(trials, counts, linewidth=1.2, markersize=4, **style)
    if transistor:
        codes, steps, searched = transistor
        style = {"linestyle": "none", "color": "black", "marker": "D", "markersize": 7,
                 "markerfacecolor": "none", "markeredgewidth": 1.5}
        code_axes.plot(ends, codes + [searched], label="transistors, typ", **style)
        count_axes.plot(trials, steps, **style)
    count_axes.axhline(KEEP_COUNTS, color="0.3", linewidth=1.0, linestyle="--",
                       label=f"bit kept at {KEEP_COUNTS} and above")

    code_axes.set_xticks(ends, [str(trial) for trial in trials] + ["end"])
    code_axes.set_xlabel("trial")
    code_axes.set_ylabel("trim code")
    count_axes.set_xticks(trials)
    count_axes.set_xlabel("trial")
    count_axes.set_ylabel("step (counts of the 10 ns clock)")
    for axes in (code_axes, count_axes):
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.grid(True, color="0.85", linewidth=0.6)
    handles = code_axes.get_legend_handles_labels()
    keep = count_axes.get_legend_handles_labels()
    figure.legend(handles[0] + keep[0], handles[1] + keep[1], loc="upper center", ncols=3, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.86))
    figure.savefig(arguments.output, metadata={"Software": None})


if __name__ == "__main__":
    run(main, "calibration.py")
