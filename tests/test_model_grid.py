from pathlib import Path

import pytest

from model.grid import RANGE, grid
from model.mash import MODULUS
from model.parameters import load
from model.report import SPUR_WORDS, summary, word_spurs, worst_spur

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "model/corner_tt.json"


@pytest.fixture(scope="module")
def parameters():
    return load(TT)


# the grid

def test_grid_spans_the_divide_range_once():
    words = grid()
    keys = [(word.integer, word.fraction) for word in words]
    assert len(keys) == len(set(keys))
    assert all(RANGE[0] <= word.ratio <= RANGE[1] and 0 < word.fraction < MODULUS for word in words)
    assert [word.ratio for word in words] == sorted(word.ratio for word in words)
    assert sum(word.kind == "even" for word in words) == 64
    assert words[0].ratio - RANGE[0] < 1e-3 and RANGE[1] - words[-1].ratio < 1e-3


def test_grid_holds_the_short_pattern_words():
    keys = {(word.integer, word.fraction) for word in grid()}
    for word in [(27, 1), (27, 2), (26, MODULUS - 1), (26, MODULUS - 2), (26, 16384), (27, 16384),
                 (27, 16383), (27, 16385), (26, 24576), (27, 8192), (27, 4096), (26, 28672), (27, 2048),
                 (27, 1024), (27, 8)]:
        assert word in keys
    # 26.25 and 27.75 lie outside the range
    assert (26, 8192) not in keys and (27, 24576) not in keys


def test_every_bench_word_is_a_grid_word():
    keys = {(word.integer, word.fraction) for word in grid()}
    assert SPUR_WORDS and set(SPUR_WORDS) <= keys


# the measure

def test_word_spur_is_the_measure_of_the_spur_rows(parameters):
    # frac_spur_700 takes the first of the summary's spurs with the offset
    assert word_spurs(parameters, 150e6, 27, 700, count=1)[0] == summary(parameters, 150e6, 27, 700)["spurs"][0]


def test_worst_word_is_taken_in_either_order(parameters):
    half = worst_spur(parameters, [(27, 700), (27, 16384)])
    assert worst_spur(parameters, [(27, 16384), (27, 700)]) == half
    integer, fraction, frequency, level = half
    assert (integer, fraction) == (27, 16384)
    # the half-integer word's line lies near a quarter of the reference
    assert abs(frequency - 37.5e6) < 0.1e6
    assert level > word_spurs(parameters, 150e6, 27, 700, count=1)[0][1]


def test_words_without_a_spur_stop(parameters):
    with pytest.raises(ValueError, match="no word"):
        worst_spur(parameters, [])
    with pytest.raises(ValueError, match="integer mode"):
        worst_spur(parameters, [(27, 0)])
    with pytest.raises(ValueError, match="outside the divider"):
        worst_spur(parameters, [(28, 700)])
