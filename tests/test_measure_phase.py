import numpy as np
import pytest

from measure.phase import edges_inside, pair_edges, time_difference

PERIOD = 1 / 150e6


def reference(cycles, start=1e-9):
    return start + np.arange(cycles) * PERIOD


def test_lagging_divider_gives_a_positive_difference():
    ref = reference(20)
    np.testing.assert_allclose(time_difference(ref, ref + 1.33e-9, PERIOD), 1.33e-9, atol=1e-18)


def test_leading_divider_gives_a_negative_difference():
    ref = reference(20)
    np.testing.assert_allclose(time_difference(ref, ref - 0.4e-9, PERIOD), -0.4e-9, atol=1e-18)


def test_each_cycle_keeps_its_own_difference():
    ref = reference(6)
    lag = np.array([2.0, -1.0, 0.5, 3.0, -3.0, 0.0]) * 1e-9
    np.testing.assert_allclose(time_difference(ref, ref + lag, PERIOD), lag, atol=1e-18)


def test_half_period_belongs_to_the_next_reference_edge():
    ref = reference(4)
    pairs = pair_edges(ref, ref[:2] + PERIOD / 2, PERIOD)
    np.testing.assert_array_equal(pairs.ref_index, [1, 2])
    np.testing.assert_allclose(pairs.difference, -PERIOD / 2, rtol=1e-9)
    np.testing.assert_array_equal(pairs.missing, [0, 3])


def test_missing_divider_edge_is_reported():
    ref = reference(10)
    fdiv = np.delete(ref + 1.33e-9, 6)
    pairs = pair_edges(ref, fdiv, PERIOD)
    np.testing.assert_array_equal(pairs.missing, [6])
    assert pairs.doubled.size == 0
    np.testing.assert_array_equal(pairs.unpaired, [6])
    with pytest.raises(ValueError, match="reference edge 6 .* has no divider edge"):
        time_difference(ref, fdiv, PERIOD)


def test_doubled_divider_edge_is_reported():
    ref = reference(10)
    fdiv = np.sort(np.append(ref + 1.33e-9, ref[3] - 2e-9))
    pairs = pair_edges(ref, fdiv, PERIOD)
    np.testing.assert_array_equal(pairs.doubled, [3])
    assert pairs.missing.size == 0
    np.testing.assert_array_equal(pairs.fdiv_index, [0, 1, 2, 5, 6, 7, 8, 9, 10])
    with pytest.raises(ValueError, match="more than one"):
        time_difference(ref, fdiv, PERIOD)


def test_period_that_does_not_match_the_reference_fails():
    ref = reference(10)
    with pytest.raises(ValueError, match="period given"):
        pair_edges(ref, ref + 1e-9, PERIOD / 2)
    with pytest.raises(ValueError, match="period given"):
        pair_edges(ref, ref + 1e-9, 2 * PERIOD)
    with pytest.raises(ValueError, match="period given"):
        pair_edges(np.delete(ref, 4), ref + 1e-9, PERIOD)


def test_bad_edge_arrays_fail():
    ref = reference(5)
    with pytest.raises(ValueError, match="at least 1"):
        pair_edges([], ref, PERIOD)
    with pytest.raises(ValueError, match="not increasing"):
        pair_edges(ref, ref[::-1], PERIOD)
    with pytest.raises(ValueError, match="non-finite"):
        pair_edges(ref, np.append(ref, np.nan), PERIOD)
    with pytest.raises(ValueError, match="period"):
        pair_edges(ref, ref, 0.0)


def test_edges_inside_drops_windows_past_the_record():
    ref = reference(10)
    stop = ref[-1] + 1e-9
    np.testing.assert_array_equal(edges_inside(ref, PERIOD, stop), ref[:-1])
    np.testing.assert_array_equal(edges_inside(ref, PERIOD, ref[-1] + PERIOD / 2), ref)
