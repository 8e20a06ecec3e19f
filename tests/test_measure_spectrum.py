import numpy as np
import pytest

from measure.spectrum import fm_spur_dbc, resample, tone_amplitude, tone_dbc


def uneven_time(stop, step, seed=7):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(stop / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def test_amplitude_of_a_ripple_on_a_control_voltage():
    t = uneven_time(200e-9, 20e-12)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * 150e6 * t + 1.0) + 0.02 * t / t[-1]
    assert tone_amplitude(t, v, 150e6) == pytest.approx(1e-3, rel=2e-3)


def test_amplitude_between_bins():
    t = np.linspace(0, 101.3e-9, 5000)
    v = 0.25 * np.cos(2 * np.pi * 87.7e6 * t)
    assert tone_amplitude(t, v, 87.7e6) == pytest.approx(0.25, rel=1e-3)
    assert tone_amplitude(t, v, 87.7e6, window="rectangular") == pytest.approx(0.25, rel=1e-3)


def test_rectangular_window_uses_whole_cycles():
    t = np.linspace(0, 33.7e-9, 10001)
    v = 0.4 + 0.1 * np.sin(2 * np.pi * 300e6 * t) + 0.05 * np.sin(2 * np.pi * 600e6 * t)
    assert tone_amplitude(t, v, 300e6, window="rectangular") == pytest.approx(0.1, rel=1e-4)
    assert tone_amplitude(t, v, 600e6, window="rectangular") == pytest.approx(0.05, rel=1e-4)


def test_tone_against_carrier_in_both_orders():
    t = uneven_time(400e-9, 50e-12)
    v = np.cos(2 * np.pi * 100e6 * t) + 1e-3 * np.cos(2 * np.pi * 130e6 * t)
    assert tone_dbc(t, v, 130e6, carrier=100e6) == pytest.approx(-60, abs=0.05)
    assert tone_dbc(t, v, 100e6, carrier=130e6) == pytest.approx(60, abs=0.05)


def test_fm_sideband_matches_the_formula():
    carrier, f_mod, kvco, amplitude = 1e9, 150e6, 125e6, 12e-3
    beta = kvco * amplitude / f_mod
    t = uneven_time(300e-9, 20e-12)
    v = np.cos(2 * np.pi * carrier * t + beta * np.sin(2 * np.pi * f_mod * t))
    expected = fm_spur_dbc(amplitude, kvco, f_mod)
    assert expected == pytest.approx(20 * np.log10(beta / 2))
    assert tone_dbc(t, v, carrier + f_mod, carrier) == pytest.approx(expected, abs=0.05)
    assert tone_dbc(t, v, carrier - f_mod, carrier) == pytest.approx(expected, abs=0.05)


def test_fm_spur_value():
    assert fm_spur_dbc(1e-3, 125e6, 150e6) == pytest.approx(-67.60, abs=0.01)
    assert fm_spur_dbc(2e-3, 125e6, 150e6) - fm_spur_dbc(1e-3, 125e6, 150e6) == pytest.approx(
        6.02, abs=0.01
    )


def test_resample_is_uniform():
    t = uneven_time(10e-9, 10e-12)
    uniform, value = resample(t, 2 * t, samples=101)
    np.testing.assert_allclose(np.diff(uniform), t[-1] / 100, rtol=1e-9)
    np.testing.assert_allclose(value, 2 * uniform)


def test_bad_inputs_fail():
    t = np.linspace(0, 100e-9, 2001)
    v = np.sin(2 * np.pi * 150e6 * t)
    with pytest.raises(ValueError, match="too short"):
        tone_amplitude(t[:200], v[:200], 150e6)
    with pytest.raises(ValueError, match="half the resampling rate"):
        tone_amplitude(t, v, 15e9)
    with pytest.raises(ValueError, match="carrier"):
        tone_dbc(t, v, 150e6, carrier=160e6)
    with pytest.raises(ValueError, match="window"):
        tone_amplitude(t, v, 150e6, window="hann")
    with pytest.raises(ValueError, match="non-finite"):
        tone_amplitude(t, np.where(t > 50e-9, np.nan, v), 150e6)
    with pytest.raises(ValueError, match="not increasing"):
        tone_amplitude(t[::-1], v, 150e6)
    with pytest.raises(ValueError, match="frequency"):
        tone_amplitude(t, v, -150e6)
    with pytest.raises(ValueError, match="amplitude"):
        fm_spur_dbc(0.0, 125e6, 150e6)
    with pytest.raises(ValueError, match="kvco"):
        fm_spur_dbc(1e-3, np.nan, 150e6)
