import argparse
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_shared import CORNER_STYLES, PlotError, read_lines, read_figure, run

# the model bench reads one packet of this many electrons on transistors
TRANSISTOR_ELECTRONS = 200

def transfer_points(path):
    points = []
    for number, line in enumerate(read_lines(path), 1):
        if not line.startswith("transfer_point"):
            continue
        match = re.match(r"^transfer_point\s+(-?\d+)\s+(-?\d+)\s*$", line)
        if not match:
            raise PlotError(f"{path}:{number}: expected 'transfer_point ELECTRONS CODE'")
        points.append((int(match.group(1)), int(match.group(2))))
    if len(points) < 2:
        raise PlotError(f"{path}: fewer than two transfer points")
    electrons = [point[0] for point in points]
    if electrons != sorted(set(electrons)):
        raise PlotError(f"{path}: the transfer points' electrons must rise")
    return points


def corner_run(name, model_log, command_log):
    points = transfer_points(model_log)
    transistor = read_figure(command_log, "transistor_signal_code")
    if transistor != round(transistor):
        raise PlotError(f"{command_log}: transistor_signal_code {transistor} is not a whole code")

    # the two logs must come from one run of the model bench
    if read_figure(command_log, "model_signal_code") != read_figure(model_log, "signal_code"):
        raise PlotError(f"{command_log} and {model_log} give different model signal codes")
    return name, points, transistor


def main():
    parser = argparse.ArgumentParser(description="CDS code against electrons, model and transistors")
    parser.add_argument("--corner", nargs=3, action="append", required=True,
                        metavar=("NAME", "MODEL_LOG", "COMMAND_LOG"),
                        help="model_run.log and command.log of the model bench at one corner")
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args()
    runs = [corner_run(*corner) for corner in arguments.corner]

    plt.rcParams.update({"font.size": 9})
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, (name, points, transistor) in enumerate(runs):
        style = CORNER_STYLES.get(name, {"color": f"C{index + 4}", "marker": "o"})
        axes.plot(*zip(*points), linewidth=1.2, markersize=4, zorder=2, label=f"model, {name}", **style)
        axes.plot([TRANSISTOR_ELECTRONS], [transistor], linestyle="none", color=style["color"], marker="D",
                  markersize=8, markerfacecolor="none", markeredgewidth=1.5, zorder=4,
                  label=f"transistors, {name}")

    axes.set_xlabel("electrons in the packet (e-)")
    axes.set_ylabel("CDS code (counts)")
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.legend(loc="upper left", frameon=False, ncols=2)
    figure.tight_layout()
    figure.savefig(arguments.output, metadata={"Software": None})


if __name__ == "__main__":
    run(main, "transfer.py")
