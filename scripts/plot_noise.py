import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.mash import MODULUS  # noqa: E402
from model.noise import output_noise  # noqa: E402
from model.parameters import load  # noqa: E402
from model.report import SOURCES, charge_curves  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.spur import PumpPath  # noqa: E402
from model.mash import phase_error  # noqa: E402

F_REF = 150e6
INTEGER = 27
FRACTION = 700


def arguments():
    parser = argparse.ArgumentParser(description="Plot the model's output phase noise by source.")
    parser.add_argument("parameters", help="a corner's parameter file")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that made the parameters")
    return parser.parse_args()


def main():
    options = arguments()
    parameters = load(options.parameters)
    bleed, _, _ = charge_curves(parameters, F_REF)
    loop = Loop(parameters, F_REF, INTEGER + FRACTION / MODULUS, curve=bleed)
    path = PumpPath(bleed, phase_error(INTEGER, FRACTION, 4, F_REF))
    frequency = np.geomspace(10e3, 75e6, 400)
    sources, (line_frequency, line_power), _ = output_noise(
        parameters, loop, frequency, INTEGER, FRACTION, effective=path)

    # the modulator's lines as a density, their power summed over a tenth of a decade
    edges = np.geomspace(10e3, 75e6, 40)
    centres, density = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        power = np.sum(line_power[(line_frequency >= low) & (line_frequency < high)])
        if power > 0:
            centres.append(np.sqrt(low * high))
            density.append(power / (high - low))

    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    total = np.zeros_like(frequency)
    for name in SOURCES:
        if name == "modulator":
            axis.semilogx(centres, 10 * np.log10(np.array(density) / 2), label=name, linewidth=1)
            total += np.interp(np.log(frequency), np.log(centres), density)
            continue
        total += sources[name]
        axis.semilogx(frequency, 10 * np.log10(sources[name] / 2), label=name.replace("_", " "), linewidth=1)
    axis.semilogx(frequency, 10 * np.log10(total / 2), "k", label="total", linewidth=1.6)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-190, -80)
    axis.set_xlim(10e3, 75e6)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.set_title(options.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
