import numpy as np
import pytest

from measure.edges import crossings, edge_times


def square(period, duty, delay, stop, vdd=1.2, edge=40e-12, step=5e-12):
    # trapezoid clock with linear edges, sampled on a slightly uneven grid
    t = np.arange(0, stop, step)
    t = t + 0.3 * step * np.sin(np.arange(t.size))
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(phase / edge, 0, 1)
    v = np.where(phase > high, np.clip(1 - (phase - high) / edge, 0, 1), v)
    return t, vdd * v


def test_rising_and_falling_edges_of_a_clock():
    period, duty, delay, edge = 1e-9, 0.3, 0.2e-9, 40e-12
    t, v = square(period, duty, delay, 10e-9, edge=edge)
    rise = edge_times(t, v, 1.2, "rise")
    fall = edge_times(t, v, 1.2, "fall")
    expected_rise = delay + np.arange(10) * period + edge / 2
    expected_rise = expected_rise[expected_rise < 10e-9]
    expected_fall = expected_rise + duty * period
    expected_fall = expected_fall[expected_fall < 10e-9]
    np.testing.assert_allclose(rise, expected_rise, atol=1e-15)
    np.testing.assert_allclose(fall, expected_fall, atol=1e-15)


def test_both_merges_in_time_order():
    t, v = square(1e-9, 0.3, 0.2e-9, 5e-9)
    both = crossings(t, v, 0.6, "both")
    rise = crossings(t, v, 0.6, "rise")
    fall = crossings(t, v, 0.6, "fall")
    np.testing.assert_array_equal(both, np.sort(np.concatenate((rise, fall))))
    np.testing.assert_array_equal(both[0::2], rise)


def test_level_sets_the_interpolated_time():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [1.75])
    np.testing.assert_allclose(crossings(t, v, 0.75, "rise"), [0.75])


def test_sample_on_the_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.6, 1.2, 0.6, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.6, "rise"), [1.0])
    np.testing.assert_allclose(crossings(t, v, 0.6, "fall"), [3.0])


def test_signal_that_never_crosses_gives_no_edges():
    t = np.linspace(0, 1, 11)
    assert crossings(t, np.full(11, 0.2), 0.6).size == 0


def test_hysteresis_drops_a_glitch_near_the_level():
    t = np.arange(9.0)
    v = np.array([0.0, 0.0, 0.62, 0.58, 0.63, 1.2, 1.2, 0.0, 0.0])
    assert crossings(t, v, 0.6, "rise").size == 2
    rise = crossings(t, v, 0.6, "rise", hysteresis=0.12)
    fall = crossings(t, v, 0.6, "fall", hysteresis=0.12)
    assert rise.size == 1 and rise[0] == pytest.approx(3 + 0.02 / 0.05)
    assert fall.size == 1 and fall[0] == pytest.approx(6.5)


@pytest.mark.parametrize(
    "t, v, message",
    [
        ([], [], "at least 2"),
        ([0.0], [1.0], "at least 2"),
        ([0, 1, 2], [0, 1], "signal has 2"),
        ([0, 2, 1], [0, 1, 0], "not increasing"),
        ([0, 1, 1], [0, 1, 0], "not increasing"),
        ([0, np.nan, 2], [0, 1, 0], "non-finite"),
        ([0, 1, 2], [0, np.inf, 0], "non-finite"),
        ([[0, 1], [2, 3]], [[0, 1], [0, 1]], "1-D"),
    ],
)
def test_bad_signals_fail(t, v, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5)


def test_bad_arguments_fail():
    t, v = np.arange(3.0), np.array([0.0, 1.0, 0.0])
    with pytest.raises(ValueError, match="direction"):
        crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError, match="level"):
        crossings(t, v, np.nan)
    with pytest.raises(ValueError, match="hysteresis"):
        crossings(t, v, 0.5, hysteresis=-0.1)
    with pytest.raises(ValueError, match="vdd"):
        edge_times(t, v, 0.0)
