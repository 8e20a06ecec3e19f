import math
from pathlib import Path

import numpy as np
import pytest

import model.report
from model.parameters import load
from model.spur import MODULUS, Spur, line_levels, located_spur, prominence

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "model/corner_tt.json"
F_REF = 150e6
PERIODS = 8
FLOOR_RMS = 1e-12
TONE = 3.5e-13


class FlatLoop:
    f_vco = 4.0532e9

    def closed_loop(self, frequency):
        return np.ones_like(frequency)


def floor(seed=7):
    """Noise-like lines: one modulator period of white timing noise, repeated."""
    period = np.random.default_rng(seed).normal(0.0, FLOOR_RMS, MODULUS)
    return np.tile(period, PERIODS)


def tone(line, amplitude=TONE):
    index = np.arange(PERIODS * MODULUS)
    return amplitude * np.cos(2 * np.pi * line * index / MODULUS + 0.3)


def locate(record, fraction, f_ref=F_REF):
    return located_spur(line_levels(FlatLoop(), record, f_ref), fraction, f_ref)


def closed_form_dbc(amplitude):
    # a timing tone of peak a is a phase tone of 2 pi f_vco a, half of it in each sideband
    return 20 * math.log10(math.pi * FlatLoop.f_vco * amplitude)


# prominence on a known line spectrum

def test_prominence_of_a_line_on_a_flat_floor():
    levels = np.full(MODULUS // 2 + 1, -90.0)
    levels[700] = -79.0
    assert prominence(levels)[700] == pytest.approx(11.0)
    spur = located_spur(levels, 700, F_REF)
    assert spur.error_pct == 0
    assert spur.prominence_db == pytest.approx(11.0)
    assert spur.level_dbc == pytest.approx(-79.0)


def test_a_line_short_of_ten_db_is_no_spur():
    levels = np.full(MODULUS // 2 + 1, -90.0)
    levels[700] = -81.0
    assert located_spur(levels, 700, F_REF) is None


def test_the_two_nearest_lines_either_side_are_left_out():
    levels = np.full(MODULUS // 2 + 1, -90.0)
    levels[698:703] = -70.0
    assert prominence(levels)[700] == pytest.approx(20.0)
    # lines 3 away count: half the neighbours raised by 30 dB lift the median
    levels = np.full(MODULUS // 2 + 1, -90.0)
    levels[700] = -70.0
    levels[700 + np.r_[3:33]] = -60.0
    assert prominence(levels)[700] < 10


def test_most_prominent_of_two_spurs_is_taken():
    levels = np.full(MODULUS // 2 + 1, -90.0)
    levels[[130, 703]] = [-60.0, -75.0]
    spur = located_spur(levels, 700, F_REF)
    assert spur.frequency_hz == pytest.approx(130 * F_REF / MODULUS)
    assert spur.error_pct == pytest.approx(100 * 570 / 700)


def test_prominence_not_level_picks_the_line():
    # the louder line stands on a floor 20 dB higher, so it stands out less
    levels = np.full(MODULUS // 2 + 1, -100.0)
    levels[:400] = -80.0
    levels[130] = -65.0
    levels[700] = -70.0
    spur = located_spur(levels, 700, F_REF)
    assert spur.error_pct == 0
    assert spur.prominence_db == pytest.approx(30.0)


# synthetic records through a flat loop

def test_line_among_noise_like_lines_is_found():
    for fraction in (150, 700):
        spur = locate(floor() + tone(fraction), fraction)
        assert spur.frequency_hz == pytest.approx(fraction * F_REF / MODULUS)
        assert spur.error_pct == pytest.approx(0.0, abs=1e-9)
        assert spur.level_dbc == pytest.approx(closed_form_dbc(TONE), abs=0.5)
        # the floor's lines have a median near 1 ps sqrt(4 ln 2 / 2^15), 31.6 dB below the tone
        assert 28 < spur.prominence_db < 36


def test_fraction_above_half_the_modulus_folds():
    spur = locate(floor() + tone(700), MODULUS - 700)
    assert spur.error_pct == pytest.approx(0.0, abs=1e-9)


class ShapedLoop(FlatLoop):
    """A loop that passes 600 kHz and takes 20 dB off 3.2 MHz, as the fast corner's does in part."""

    def closed_loop(self, frequency):
        return np.where(frequency < 1e6, 1.0, 0.1)


def test_weaker_fundamental_beside_a_louder_floor_line_is_found():
    # line 130 is 14 dB louder at the output, but the fundamental stands higher above its own floor
    record = floor() + tone(130, TONE / 2) + tone(700)
    levels = line_levels(ShapedLoop(), record, F_REF)
    assert levels[130] - levels[700] == pytest.approx(14, abs=0.5)
    spur = located_spur(levels, 700, F_REF)
    assert spur.error_pct == pytest.approx(0.0, abs=1e-9)
    assert spur.level_dbc == pytest.approx(closed_form_dbc(0.1 * TONE), abs=0.5)


NEIGHBOUR = 5.2e-14
FAR_LINE = 6e-14


def test_missing_fundamental_with_prominent_neighbours_fails():
    # lines 693 and 715, 1% and 2% away, stand 12 dB out and line 130 stands 17 dB out
    record = floor() + tone(693, NEIGHBOUR) + tone(715, NEIGHBOUR) + tone(130, FAR_LINE)
    height = prominence(line_levels(FlatLoop(), record, F_REF))
    assert height[693] >= 12 and height[715] >= 12
    assert height[130] < 18
    assert locate(record + tone(700), 700).error_pct == 0
    spur = locate(record, 700)
    assert spur.frequency_hz == pytest.approx(130 * F_REF / MODULUS)
    assert spur.error_pct > 50


def test_missing_line_fails():
    # about one line in 2^10 of such a floor stands 10 dB out by chance, 24 here, the highest 12.0 dB at 8906
    assert locate(floor(), 700).error_pct > 1
    assert locate(floor() + tone(130, 2 * TONE), 700).error_pct > 1
    assert locate(floor() + tone(150), 700).error_pct > 1


def test_flat_line_spectrum_has_no_spur():
    # an impulse once a modulator period puts the same level on every line
    period = np.zeros(MODULUS)
    period[0] = 1e-12
    assert locate(np.tile(period, PERIODS), 700) is None


def test_factor_of_two_in_the_reference_fails():
    # a record made at twice the reference puts X's line at 2X on this grid, one at half at X / 2
    assert locate(floor() + tone(1400), 700).error_pct > 1
    assert locate(floor() + tone(350), 700).error_pct > 1
    # the location itself scales with the reference
    spur = locate(floor() + tone(700), 700, f_ref=2 * F_REF)
    assert spur.frequency_hz == pytest.approx(700 * 2 * F_REF / MODULUS)


def test_record_of_broken_periods_fails():
    with pytest.raises(ValueError, match="whole modulator periods"):
        line_levels(FlatLoop(), floor()[:-5], F_REF)
    with pytest.raises(ValueError, match="whole modulator periods"):
        line_levels(FlatLoop(), floor()[: 4 * MODULUS], F_REF)
    garbled = floor()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        line_levels(FlatLoop(), garbled, F_REF)


# the row's figure

@pytest.fixture(scope="module")
def parameters():
    return load(TT)


def planted(errors):
    def located(levels, fraction, f_ref):
        return Spur(fraction * f_ref / MODULUS, errors[fraction], 20.0, -70.0)
    return located


def test_figure_is_the_worse_word_in_either_order(parameters, monkeypatch):
    for errors in ({150: 0.0, 700: 5.0}, {150: 5.0, 700: 0.0}):
        monkeypatch.setattr(model.report, "located_spur", planted(errors))
        result = model.report.figures(parameters)
        assert result["spur_location_error_pct"] == 5.0
        for word in (150, 700):
            assert result[f"spur_{word}_location_error_pct"] == errors[word]
            assert result[f"spur_{word}_prominence_db"] == 20.0
            assert result[f"spur_{word}_level_dbc"] == -70.0


def test_figure_fails_without_a_spur(parameters, monkeypatch):
    monkeypatch.setattr(model.report, "located_spur", lambda levels, fraction, f_ref: None)
    with pytest.raises(ValueError, match="spur_location"):
        model.report.figures(parameters)
