from dataclasses import dataclass

import numpy as np

from .checks import increasing, positive

# reference edges may stray this far (relative) from the stated period
PERIOD_TOLERANCE = 0.02


@dataclass
class EdgePairs:
    ref_index: np.ndarray
    fdiv_index: np.ndarray
    difference: np.ndarray
    missing: np.ndarray
    doubled: np.ndarray

    @property
    def unpaired(self):
        return np.union1d(self.missing, self.doubled)


def _reference(ref_edges, period):
    period = positive("period", period)
    ref = increasing("reference edges", ref_edges, 1)
    if ref.size > 1:
        spacing = np.diff(ref)
        worst = np.argmax(np.abs(spacing - period))
        if abs(spacing[worst] - period) > PERIOD_TOLERANCE * period:
            raise ValueError(
                f"reference edges {worst} and {worst + 1} are {spacing[worst]:.6g} s "
                f"apart, the period given is {period:.6g} s"
            )
    return ref, period


def pair_edges(ref_edges, fdiv_edges, period):
    ref, period = _reference(ref_edges, period)
    fdiv = increasing("divider edges", fdiv_edges, 0)

    # windows [ref - period/2, ref + period/2) share their bounds so that
    # rounding leaves no gap between neighbours
    bounds = np.concatenate(([ref[0] - period / 2], ref + period / 2))
    first = np.searchsorted(fdiv, bounds[:-1], side="left")
    last = np.searchsorted(fdiv, bounds[1:], side="left")
    count = last - first

    paired = np.flatnonzero(count == 1)
    return EdgePairs(
        ref_index=paired,
        fdiv_index=first[paired],
        difference=fdiv[first[paired]] - ref[paired],
        missing=np.flatnonzero(count == 0),
        doubled=np.flatnonzero(count > 1),
    )


def time_difference(ref_edges, fdiv_edges, period):
    pairs = pair_edges(ref_edges, fdiv_edges, period)
    ref = np.asarray(ref_edges, dtype=float)
    for name, indices in (("no", pairs.missing), ("more than one", pairs.doubled)):
        if indices.size:
            raise ValueError(
                f"reference edge {indices[0]} at {ref[indices[0]]:.6g} s has {name} "
                f"divider edge within half a period ({indices.size} such edges)"
            )
    return pairs.difference


def edges_inside(ref_edges, period, stop):
    # a reference edge is judged only if its whole window lies in the record
    ref, period = _reference(ref_edges, period)
    return ref[ref + period / 2 <= stop]
