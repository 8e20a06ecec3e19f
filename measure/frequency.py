import numpy as np

from .checks import increasing
from .edges import crossings


def periods(t, v, level):
    edges = crossings(t, v, level, "rise")
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings of {level}, at least 2 needed")
    return np.diff(edges)


def frequency(t, v, level):
    edges = crossings(t, v, level, "rise")
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings of {level}, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def count_periods(clock_edges, divided_edges):
    clock = increasing("clock edges", clock_edges, 2)
    divided = increasing("divided edges", divided_edges, 2)
    if clock[0] >= divided[0] or clock[-1] < divided[-1]:
        raise ValueError(
            f"clock edges ({clock[0]:.6g} to {clock[-1]:.6g}) do not cover "
            f"the divided edges ({divided[0]:.6g} to {divided[-1]:.6g})"
        )

    # each divided period takes the clock edges in [start, next start)
    counts = np.diff(np.searchsorted(clock, divided, side="left"))
    empty = np.flatnonzero(counts == 0)
    if empty.size:
        raise ValueError(
            f"divided period starting at {divided[empty[0]]:.6g} holds no clock edge "
            "(clock and divided edges swapped?)"
        )
    return counts.astype(int)
