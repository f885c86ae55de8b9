import argparse
import math
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from plot_shared import PlotError, read_figure, run

# phases of the ripple at which the deck's two rippled conversions start
FIRST_PHASE_DEGREES = 180
SECOND_PHASE_DEGREES = 90


def specification_limit(path, name):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}")
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise PlotError(f"{path}: no single row {name} with a maximum")
    return float(rows[0]["max"])


def main():
    parser = argparse.ArgumentParser(description="supply-ripple error against the ripple's phase")
    parser.add_argument("--log", required=True, help="run.log of the supply-ripple deck")
    parser.add_argument("--limits", required=True, help="the specification's limits file")
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args()

    codes = [read_figure(arguments.log, f"code_{k}") for k in range(4)]
    for k, code in enumerate(codes):
        if code != round(code):
            raise PlotError(f"{arguments.log}: code_{k} {code} is not a whole code")
    counts_per_e = read_figure(arguments.log, "counts_per_e")
    if not counts_per_e > 0:
        raise PlotError(f"{arguments.log}: counts_per_e is not positive")
    limit = specification_limit(arguments.limits, "supply_ripple")

    # the rippled reads as a quadrature pair, in electrons
    first = (codes[1] - codes[0]) / counts_per_e
    second = (codes[2] - codes[0]) / counts_per_e
    cosine = first / math.cos(math.radians(FIRST_PHASE_DEGREES))
    sine = second / math.sin(math.radians(SECOND_PHASE_DEGREES))
    amplitude = read_figure(arguments.log, "error_e")
    if not math.isclose(amplitude, math.hypot(cosine, sine), rel_tol=1e-6, abs_tol=1e-9):
        raise PlotError(f"{arguments.log}: error_e {amplitude:g} is not the amplitude of the codes' pair")
    degrees = numpy.linspace(0, 360, 361)
    error = cosine * numpy.cos(numpy.radians(degrees)) + sine * numpy.sin(numpy.radians(degrees))

    plt.rcParams.update({"font.size": 9})
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(degrees, error, color="C0", linewidth=1.5,
              label=f"error, amplitude {amplitude:.1f} e-")
    axes.plot([FIRST_PHASE_DEGREES, SECOND_PHASE_DEGREES], [first, second], linestyle="none",
              color="black", marker="o", markersize=6, markerfacecolor="none", markeredgewidth=1.5,
              label="rippled dark reads")
    axes.axhline(limit, color="C3", linewidth=1.0, linestyle="--", label=f"specification, \u00b1{limit:g} e-")
    axes.axhline(-limit, color="C3", linewidth=1.0, linestyle="--")
    axes.axhline(0, color="0.6", linewidth=0.6)

    axes.set_xlim(0, 360)
    axes.set_xticks(range(0, 361, 45))
    reach = max(limit, amplitude) * 1.3
    axes.set_ylim(-reach, reach)
    axes.set_xlabel("phase of the ripple at the conversion's start (degrees)")
    axes.set_ylabel("dark CDS code error (e-)")
    axes.grid(True, color="0.85", linewidth=0.6)
    figure.legend(loc="upper center", ncols=3, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    figure.savefig(arguments.output, metadata={"Software": None})


if __name__ == "__main__":
    run(main, "supply_ripple.py")
