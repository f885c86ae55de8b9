import argparse
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from plot_shared import PlotError, read_lines, read_figure, run

# the weighting as measure/cds_noise.tcl applies it
MEAN_ABOVE_PERIODS = 50
STEPS_PER_PERIOD = 64
LEAST_POINTS = 10


def read_spectrum(path):
    frequencies, densities = [], []
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields or fields[0][0] in "#*":
            continue
        if len(fields) < 2:
            raise PlotError(f"{path}:{number}: expected a frequency and a density")
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except ValueError:
            raise PlotError(f"{path}:{number}: expected a frequency and a density")
        if not (math.isfinite(frequency) and math.isfinite(density)):
            raise PlotError(f"{path}:{number}: a value is not finite")
        if frequency <= 0 or density < 0:
            raise PlotError(f"{path}:{number}: frequency must be positive and density not negative")
        if frequencies and frequency <= frequencies[-1]:
            raise PlotError(f"{path}:{number}: frequencies must rise")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < LEAST_POINTS:
        raise PlotError(f"{path}: fewer than {LEAST_POINTS} points")
    return numpy.array(frequencies), numpy.array(densities)


# Below MEAN_ABOVE_PERIODS periods of the weighting the density is drawn on a
# grid finer than the weighting's period, interpolated as a power law between
# the spectrum's points. Above, 4 sin^2 is taken at its mean of 2, as in the
# integral, so the weighted density there is sqrt(2) times the plain one.
def weighted_density(frequencies, densities, tcds):
    fine_frequencies, fine_densities = [], []
    for f1, d1, f2, d2 in zip(frequencies, densities, frequencies[1:], densities[1:]):
        if f1 * tcds >= MEAN_ABOVE_PERIODS:
            break
        steps = max(8, math.ceil((f2 - f1) * tcds * STEPS_PER_PERIOD))
        grid = numpy.linspace(f1, f2, steps + 1)[:-1]
        if d1 > 0 and d2 > 0:
            slope = math.log(d2 / d1) / math.log(f2 / f1)
            values = d1 * (grid / f1) ** slope
        else:
            values = d1 + (d2 - d1) * (grid - f1) / (f2 - f1)
        fine_frequencies.append(grid)
        fine_densities.append(values * numpy.abs(2.0 * numpy.sin(math.pi * grid * tcds)))
    if not fine_frequencies:
        raise PlotError(f"the spectrum starts above {MEAN_ABOVE_PERIODS} periods of the weighting")
    fine = (numpy.concatenate(fine_frequencies), numpy.concatenate(fine_densities))
    high = frequencies * tcds >= MEAN_ABOVE_PERIODS
    mean = (frequencies[high], math.sqrt(2.0) * densities[high])
    return fine, mean


def main():
    parser = argparse.ArgumentParser(description="input-referred noise density, plain and CDS-weighted")
    parser.add_argument("--spectrum", required=True, help="noise_total.txt of the noise deck")
    parser.add_argument("--log", required=True, help="the noise deck's log, with output_uv_per_e")
    parser.add_argument("--tcds", required=True, type=float, help="CDS interval in seconds")
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args()
    if not (math.isfinite(arguments.tcds) and arguments.tcds > 0):
        raise PlotError("the CDS interval must be positive")

    frequencies, densities = read_spectrum(arguments.spectrum)
    gain = read_figure(arguments.log, "output_uv_per_e") * 1e-6
    if not gain > 0:
        raise PlotError(f"{arguments.log}: output_uv_per_e is not positive")

    # electrons at the sense node
    densities = densities / gain
    fine, mean = weighted_density(frequencies, densities, arguments.tcds)

    plt.rcParams.update({"font.size": 9})
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.loglog(frequencies, densities, color="0.45", linewidth=1.2, label="input-referred density")
    axes.loglog(*fine, color="C0", linewidth=0.6,
                label=f"CDS-weighted, |2 sin(\u03c0 f T)|, T = {arguments.tcds * 1e6:.3g} \u00b5s")
    if len(mean[0]):
        axes.loglog(*mean, color="C0", linewidth=1.2, linestyle="--",
                    label=f"CDS-weighted, weighting at its rms above {MEAN_ABOVE_PERIODS} / T")

    axes.set_xlim(1, 1e10)
    positive = densities[densities > 0]
    axes.set_ylim(positive.min() * 0.3, positive.max() * 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (e- / \u221aHz)")
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    axes.legend(loc="upper right", frameon=False)
    figure.tight_layout()
    figure.savefig(arguments.output, metadata={"Software": None})


if __name__ == "__main__":
    run(main, "noise_spectrum.py")
