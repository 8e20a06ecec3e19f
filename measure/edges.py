import numpy as np

from .checks import finite, positive, signal

DIRECTIONS = ("rise", "fall", "both")


def _interpolate(t, v, level, index):
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (
        v[index + 1] - v[index]
    )


def _raw_crossings(t, v, level):
    above = v >= level
    rise = np.flatnonzero(~above[:-1] & above[1:])
    fall = np.flatnonzero(above[:-1] & ~above[1:])
    return rise, fall


def _with_hysteresis(v, level, hysteresis, rise, fall):
    # a side counts once the signal is past level +- hysteresis/2, and each
    # change of side keeps the last raw crossing before it
    state = np.full(v.size, -1)
    state[v > level + hysteresis / 2] = 1
    state[v < level - hysteresis / 2] = 0
    known = np.flatnonzero(state >= 0)
    if known.size < 2:
        return rise[:0], fall[:0]
    sides = state[known]
    change = np.flatnonzero(sides[1:] != sides[:-1]) + 1
    ends = known[change]
    kept_rise = rise[np.searchsorted(rise, ends[sides[change] == 1]) - 1]
    kept_fall = fall[np.searchsorted(fall, ends[sides[change] == 0]) - 1]
    return kept_rise, kept_fall


def crossings(t, v, level, direction="rise", hysteresis=0.0):
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")
    t, v = signal(t, v)
    level = finite("level", level)
    hysteresis = finite("hysteresis", hysteresis)
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis}")

    rise, fall = _raw_crossings(t, v, level)
    if hysteresis > 0:
        rise, fall = _with_hysteresis(v, level, hysteresis, rise, fall)

    if direction == "rise":
        return _interpolate(t, v, level, rise)
    if direction == "fall":
        return _interpolate(t, v, level, fall)
    return np.sort(_interpolate(t, v, level, np.concatenate((rise, fall))))


def edge_times(t, v, vdd, direction="rise", hysteresis=0.0):
    vdd = positive("vdd", vdd)
    return crossings(t, v, vdd / 2, direction, hysteresis)
