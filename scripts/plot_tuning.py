#!/usr/bin/env python3
"""Plot the oscillator tuning curves that benches/vco.sp writes with wrdata."""
import argparse
import sys

import numpy as np


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    needed = ("band", "vctrl", "f_ghz")
    missing = [name for name in needed if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    return {name: data[:, header.index(name)] for name in needed}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="vco_tuning.txt from the vco bench run folder")
    parser.add_argument("output", help="png to write")
    parser.add_argument("--title", default="oscillator tuning, tt")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_table(args.table)
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=100)

    # one curve per band, the extra k_vco points included
    for band in np.unique(table["band"]):
        pick = table["band"] == band
        order = np.argsort(table["vctrl"][pick])
        axes.plot(table["vctrl"][pick][order], table["f_ghz"][pick][order], marker=".", linewidth=0.8,
                  color=plt.cm.viridis(band / 15.0))
        axes.annotate(f"{int(band)}", (table["vctrl"][pick][order][-1], table["f_ghz"][pick][order][-1]),
                      fontsize=6, xytext=(3, -2), textcoords="offset points")

    axes.axhspan(3.95, 4.15, color="0.9", zorder=0)
    axes.set_xlabel("control voltage (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(args.title)
    axes.set_xlim(0.25, 1.0)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
