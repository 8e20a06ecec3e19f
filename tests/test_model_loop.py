import numpy as np
import pytest

from model.loop import Loop
from model.noise import pump_density
from model.spur import tones

# a second-order loop: pump into R + 1/(sC), no sampling or divider delay to speak of
CURRENT = 100e-6
KVCO = 125e6
RATIO = 27.0
RESISTANCE = 13.6e3
CAPACITANCE = 37.5e-12
F_REF = 1e13


class SeriesRC:
    def __call__(self, s):
        return RESISTANCE + 1 / (s * CAPACITANCE)


class Line:
    """A pump whose charge rises by CURRENT per second of lag, zero at 1 ns."""

    def lock(self, error=None):
        return 1e-9

    def slope(self, lag):
        return CURRENT

    def __call__(self, lag):
        return CURRENT * (np.asarray(lag) - 1e-9)


def second_order(current=CURRENT):
    parameters = {"kvco_hz_v": KVCO, "divider": {"delay_s": 0.0}}
    return Loop(parameters, F_REF, RATIO, curve=Line(), network=SeriesRC())


def closed_form():
    natural = np.sqrt(CURRENT * 2 * np.pi * KVCO / (2 * np.pi) / (RATIO * CAPACITANCE))
    damping = RESISTANCE * CAPACITANCE * natural / 2
    square = 1 + 2 * damping**2
    bandwidth = natural * np.sqrt(square + np.sqrt(square**2 + 1)) / (2 * np.pi)
    crossing = 2 * damping**2 + np.sqrt(4 * damping**4 + 1)
    margin = np.degrees(np.arctan(2 * damping * np.sqrt(crossing)))
    return bandwidth, margin


def test_second_order_bandwidth():
    bandwidth, _ = closed_form()
    assert second_order().bandwidth() == pytest.approx(bandwidth, rel=1e-4)


def test_second_order_margin():
    _, margin = closed_form()
    assert second_order().phase_margin() == pytest.approx(margin, abs=0.01)


def test_bandwidth_is_not_the_crossover():
    loop = second_order()
    assert loop.bandwidth() > 1.2 * loop.crossover()


def test_pump_gain_carries_one_over_two_pi():
    # a pump gain of I rather than I / (2 pi) would move the bandwidth by far more than 1%
    loop = second_order()
    expected = CURRENT / (2 * np.pi)
    assert loop.kpd == pytest.approx(expected, rel=1e-12)


def test_negative_feedback_in_band():
    loop = second_order()
    assert loop.closed_loop(np.array([1e3]))[0].real == pytest.approx(1, abs=1e-3)
    assert abs(loop.error_transfer(np.array([1e3]))[0]) < 1e-3


def test_tone_in_noise():
    rate = 150e6
    size = 8 * 2**15
    generator = np.random.default_rng(7)
    frequency = 150 * rate / 2**15
    time = np.arange(size) / rate
    samples = 1e-3 * np.sin(2 * np.pi * frequency * time + 0.3) + 1e-4 * generator.standard_normal(size)
    found_frequency, amplitude = tones(samples, rate)
    peak = np.argmax(amplitude)
    assert found_frequency[peak] == pytest.approx(frequency, abs=rate / size / 2)
    assert 20 * np.log10(amplitude[peak] / 1e-3) == pytest.approx(0, abs=0.1)


def test_tone_level_not_doubled():
    rate = 1e6
    samples = 2e-3 * np.cos(2 * np.pi * 1000 * rate / 2**14 * np.arange(2**14) / rate)
    _, amplitude = tones(samples, rate)
    assert amplitude.max() == pytest.approx(2e-3, rel=1e-3)


def test_bleed_at_full_weight_and_up_at_its_duty():
    flat = [1e-24, 1e-24]
    parameters = {"reset_pulse_s": 0.5e-9,
                  "noise": {"frequency_hz": [1e3, 1e9], "pump_bleed_a2_hz": flat, "pump_up_a2_hz": flat,
                            "pump_both_a2_hz": flat, "pump_off_a2_hz": flat}}

    class Offset:
        lag = 1.333e-9
        f_ref = 150e6

    densities, duty = pump_density(parameters, Offset(), np.array([1e6]))
    assert densities["bleed"][0] == pytest.approx(1e-24)
    assert densities["pump_up"][0] == pytest.approx(1e-24 * 1.333e-9 * 150e6)
    assert duty["reset"] == pytest.approx(0.5e-9 * 150e6)


def test_short_record_fails():
    with pytest.raises(ValueError):
        tones(np.ones(10), 1e6)


def test_charge_fit_keeps_the_kink_and_drops_the_scatter():
    from model.pump import ChargeCurve

    generator = np.random.default_rng(3)
    lag = np.linspace(-0.9e-9, 0.9e-9, 13)
    # 100 uA up, 98 uA down, 0.1 fC of scatter as in the simulated points
    charge = np.where(lag >= 0, 100e-6 * lag, 98e-6 * lag) + 0.1e-15 * generator.standard_normal(lag.size)
    curve = ChargeCurve(lag, charge)
    assert curve.slope(0.5e-9) == pytest.approx(100e-6, rel=0.01)
    assert curve.slope(-0.5e-9) == pytest.approx(98e-6, rel=0.01)
    assert curve.residual_rms < 0.2e-15


def test_charge_curve_outside_its_lags_fails():
    from model.pump import ChargeCurve

    curve = ChargeCurve(np.linspace(0.3e-9, 2.4e-9, 15), np.linspace(-100e-15, 100e-15, 15))
    with pytest.raises(ValueError):
        curve(2.5e-9)
