import argparse
import sys
from dataclasses import dataclass
from typing import Optional

import numpy as np

from .checks import as_array, positive
from .edges import edge_times
from .phase import edges_inside, pair_edges
from .wrdata import read_wrdata


@dataclass
class LockResult:
    locked: bool
    settled: bool
    settled_at: Optional[float]
    held: float
    slips: int
    offset: Optional[float]
    crossings: Optional[int]
    initial_error: Optional[float]
    final: Optional[float]
    ref_edges: np.ndarray
    error: np.ndarray
    corrected: np.ndarray
    windowed: np.ndarray
    slipped: np.ndarray


def _windowed_mean(values, window):
    # trailing mean ending at each cycle; a window over a slipped cycle is nan
    result = np.full(values.size, np.nan)
    sums = np.concatenate(([0.0], np.cumsum(np.nan_to_num(values))))
    bad = np.concatenate(([0], np.cumsum(np.isnan(values))))
    ends = np.arange(window, values.size + 1)
    means = (sums[ends] - sums[ends - window]) / window
    means[bad[ends] - bad[ends - window] > 0] = np.nan
    result[window - 1 :] = means
    return result


def _settling_index(corrected, windowed, tolerance):
    # first cycle from which every windowed mean stays within tolerance of the
    # mean of the corrected error over the cycles from there to the end
    size = corrected.size
    usable = ~np.isnan(windowed)
    highest = np.where(usable, windowed, np.inf)
    lowest = np.where(usable, windowed, -np.inf)
    suffix_high = np.maximum.accumulate(highest[::-1])[::-1]
    suffix_low = np.minimum.accumulate(lowest[::-1])[::-1]
    tail = np.cumsum(np.nan_to_num(corrected)[::-1])[::-1]
    final = tail / (size - np.arange(size))
    inside = (suffix_high - final <= tolerance) & (final - suffix_low <= tolerance)
    candidates = np.flatnonzero(inside)
    if candidates.size == 0:
        return None, None
    return candidates[0], final[candidates[0]]


def judge_lock(
    ref_edges,
    fdiv_edges,
    period,
    tolerance=1e-12,
    hold=0.5e-6,
    window=16,
    modulator_error=None,
):
    tolerance = positive("tolerance", tolerance)
    hold = float(hold)
    if not np.isfinite(hold) or hold < 0:
        raise ValueError(f"hold must be finite and not negative, got {hold}")
    if int(window) != window or window < 1:
        raise ValueError(f"window must be a positive integer, got {window}")
    window = int(window)

    pairs = pair_edges(ref_edges, fdiv_edges, period)
    ref = np.asarray(ref_edges, dtype=float)
    period = float(period)
    if ref.size < window:
        raise ValueError(f"{ref.size} reference edges, a window of {window} needs more")

    error = np.full(ref.size, np.nan)
    error[pairs.ref_index] = pairs.difference

    # slips: a cycle with no or two divider edges, or a jump of over half a period
    slipped = np.zeros(ref.size, dtype=bool)
    slipped[pairs.unpaired] = True
    jumps = np.abs(np.diff(error)) > period / 2
    slipped[1:] |= jumps
    slips = int(np.count_nonzero(slipped))

    corrected = error.copy()
    if modulator_error is not None:
        modulator = as_array("modulator error", modulator_error, 1)
        if modulator.size != ref.size:
            raise ValueError(
                f"modulator error has {modulator.size} values for {ref.size} reference edges"
            )
        corrected = error - modulator
    corrected[slipped] = np.nan

    windowed = _windowed_mean(corrected, window)
    index, final = _settling_index(corrected, windowed, tolerance)

    initial_error = None if np.isnan(error[0]) else float(error[0])
    if index is None:
        return LockResult(
            locked=False, settled=False, settled_at=None, held=0.0, slips=slips,
            offset=None, crossings=None, initial_error=initial_error, final=None,
            ref_edges=ref, error=error, corrected=corrected, windowed=windowed,
            slipped=slipped,
        )

    settled_at = float(ref[index])
    held = float(ref[-1] - settled_at)
    kept = error[index:]
    return LockResult(
        locked=bool(held >= hold and slips == 0),
        settled=True,
        settled_at=settled_at,
        held=held,
        slips=slips,
        offset=float(np.mean(kept)),
        crossings=int(np.count_nonzero(kept < 0)),
        initial_error=initial_error,
        final=float(final),
        ref_edges=ref,
        error=error,
        corrected=corrected,
        windowed=windowed,
        slipped=slipped,
    )


def _read_column(path):
    values = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            try:
                values.append(float(line))
            except ValueError:
                raise ValueError(f"{path}:{line_number}: cannot parse {line.strip()!r}") from None
    return as_array(f"{path}", values, 1)


def _arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.lock",
        description="Judge lock from the reference and divider waveforms of a loop run.",
    )
    parser.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--ref", required=True, help="reference vector, e.g. v(ref)")
    parser.add_argument("--fdiv", required=True, help="divider vector, e.g. v(fdiv)")
    parser.add_argument("--vdd", required=True, type=float, help="logic supply in V")
    parser.add_argument("--period", required=True, type=float, help="reference period in s")
    parser.add_argument("--tolerance", type=float, default=1e-12, help="settling band in s")
    parser.add_argument("--hold", type=float, default=0.5e-6, help="hold time needed in s")
    parser.add_argument("--window", type=int, default=16, help="cycles in the sliding mean")
    parser.add_argument(
        "--modulator-error",
        help="file with the accumulated quantisation error in s, one value a reference edge",
    )
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _arguments(argv)
    try:
        data = read_wrdata(arguments.file)
        for name in ("time", arguments.ref, arguments.fdiv):
            if name not in data:
                raise ValueError(f"{arguments.file}: no column {name!r} in {sorted(data)}")
        time = data["time"]
        ref = edge_times(time, data[arguments.ref], arguments.vdd)
        fdiv = edge_times(time, data[arguments.fdiv], arguments.vdd)
        ref = edges_inside(ref, arguments.period, time[-1])
        modulator = None
        if arguments.modulator_error:
            modulator = _read_column(arguments.modulator_error)
            if modulator.size < ref.size:
                raise ValueError(
                    f"{modulator.size} modulator error values for {ref.size} reference edges"
                )
            modulator = modulator[: ref.size]
        result = judge_lock(
            ref, fdiv, arguments.period,
            tolerance=arguments.tolerance, hold=arguments.hold,
            window=arguments.window, modulator_error=modulator,
        )
    except (OSError, ValueError) as error:
        print(f"measure.lock: {error}", file=sys.stderr)
        return 1

    print(f"loop.locked = {int(result.locked)}")
    print(f"loop.slips = {result.slips}")
    figures = {
        "loop.crossings": result.crossings,
        "loop.offset_ns": None if result.offset is None else result.offset * 1e9,
        "loop.settled_ns": None if result.settled_at is None else result.settled_at * 1e9,
        "loop.initial_error_ns": (
            None if result.initial_error is None else result.initial_error * 1e9
        ),
    }
    missing = []
    for name, value in figures.items():
        if value is None:
            missing.append(name)
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6f}")
    if missing:
        print(f"measure.lock: not defined for this run: {', '.join(missing)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
