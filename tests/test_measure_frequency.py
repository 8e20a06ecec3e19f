import numpy as np
import pytest

from measure.frequency import count_periods, frequency, periods


def sine(f, cycles, points_per_cycle=37, offset=0.6, amplitude=0.5):
    t = np.linspace(0, cycles / f, cycles * points_per_cycle + 1)
    t[1:-1] += 0.2 / (f * points_per_cycle) * np.sin(np.arange(1, t.size - 1))
    return t, offset + amplitude * np.sin(2 * np.pi * f * t + 0.3)


def test_frequency_of_a_sine():
    t, v = sine(4.05e9, 40)
    assert frequency(t, v, 0.6) == pytest.approx(4.05e9, rel=1e-4)


def test_periods_of_a_slowing_clock():
    edges = np.cumsum(np.array([1.0, 1.1, 1.2, 1.3, 1.4]) * 1e-9)
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge - 5e-12, edge + 5e-12, edge + 0.4e-9 - 5e-12, edge + 0.4e-9 + 5e-12]
        values += [0.0, 1.2, 1.2, 0.0]
    times.append(8e-9)
    values.append(0.0)
    np.testing.assert_allclose(periods(times, values, 0.6), np.diff(edges), rtol=1e-12)
    assert frequency(times, values, 0.6) == pytest.approx(4 / (edges[-1] - edges[0]))


def test_too_few_crossings_fail():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert periods(t, v, 0.5).size == 1
    with pytest.raises(ValueError, match="at least 3"):
        frequency(t, v, 0.5)
    with pytest.raises(ValueError, match="at least 2"):
        periods(t[:3], v[:3], 0.5)


def test_count_periods_follows_the_modulus():
    moduli = [16, 31, 23, 27, 27, 24]
    clock = np.arange(sum(moduli) + 3) * 250e-12
    # divided edges lag their clock edge by 60 ps
    divided = clock[np.concatenate(([1], 1 + np.cumsum(moduli)))] + 60e-12
    np.testing.assert_array_equal(count_periods(clock, divided), moduli)


def test_count_periods_on_an_edge():
    clock = np.arange(10.0)
    divided = np.array([1.0, 4.0, 9.0])
    np.testing.assert_array_equal(count_periods(clock, divided), [3, 5])
    divided = np.array([1.0, 4.5, 9.0])
    np.testing.assert_array_equal(count_periods(clock, divided), [4, 4])


def test_count_periods_rejects_swapped_arguments():
    clock = np.arange(100) * 250e-12
    divided = clock[[1, 28, 55, 82]] + 60e-12
    with pytest.raises(ValueError):
        count_periods(divided, clock)


def test_count_periods_needs_clock_over_the_whole_record():
    clock = np.arange(1, 50) * 1.0
    with pytest.raises(ValueError, match="cover"):
        count_periods(clock, np.array([0.5, 20.5]))
    with pytest.raises(ValueError, match="cover"):
        count_periods(clock, np.array([20.5, 60.5]))
    with pytest.raises(ValueError, match="at least 2"):
        count_periods(clock, np.array([20.5]))
    with pytest.raises(ValueError, match="not increasing"):
        count_periods(clock, np.array([20.5, 10.5]))
