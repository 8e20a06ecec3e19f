import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.edges import edge_times  # noqa: E402
from measure.phase import edges_inside, pair_edges  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

T_REF = 1 / 150e6


def arguments():
    parser = argparse.ArgumentParser(description="Plot the phase error and control voltage of a loop run.")
    parser.add_argument("record", help="wrdata file with v(ref), v(fdiv) and v(vctrl)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", required=True, help="names the run that made the record")
    return parser.parse_args()


def regular(ref):
    # leaves out the pulse that clears the pfd before the reference train starts
    start = 0
    while start + 1 < ref.size and abs(ref[start + 1] - ref[start] - T_REF) > 0.01 * T_REF:
        start += 1
    return ref[start:]


def main():
    options = arguments()
    data = read_wrdata(options.record)
    for name in ("v(ref)", "v(fdiv)", "v(vctrl)"):
        if name not in data:
            raise ValueError(f"{options.record}: no column {name}")
    time = data["time"]
    ref = edges_inside(regular(edge_times(time, data["v(ref)"], options.vdd)), T_REF, time[-1])
    fdiv = edge_times(time, data["v(fdiv)"], options.vdd)
    fdiv = fdiv[fdiv > ref[0] - T_REF / 2]
    pairs = pair_edges(ref, fdiv, T_REF)
    if pairs.difference.size < 16:
        raise ValueError(f"{options.record}: only {pairs.difference.size} paired edges")

    # 16-cycle mean, as the lock judge takes it
    lag = pairs.difference * 1e9
    at = ref[pairs.ref_index] * 1e6
    mean = np.convolve(lag, np.ones(16) / 16, mode="valid")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(at, lag, ".", markersize=2, color="0.6", label="each cycle")
    top.plot(at[15:], mean, color="C0", label="16-cycle mean")
    top.set_ylabel("fdiv lag (ns)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, data["v(vctrl)"], color="C1", linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (µs)")
    bottom.grid(alpha=0.3)
    figure.suptitle(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
