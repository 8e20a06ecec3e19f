import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import mash

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
# integer part and fraction of each column of the short-pattern bench
SHORT_WORDS = [(27, 1), (27, 8192), (26, 16384), (26, 32767)]


def simulate(folder, bench):
    # a missing simulator fails the test, it is never skipped
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    compiled = folder / f"{bench}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench,
                            "-o", str(compiled), str(ROOT / "rtl/mash.sv"), str(CASES / f"{bench}.sv")],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    output = folder / "words.txt"
    run = subprocess.run(["vvp", "-n", str(compiled), f"+out={output}"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"{bench.removesuffix('_tb')}:" in run.stdout, run.stdout
    return np.loadtxt(output, dtype=int)


@pytest.fixture(scope="module")
def rtl_words(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("mash"), "mash_words_tb")


@pytest.fixture(scope="module")
def rtl_short_words(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("mash_short"), "mash_short_words_tb")


def test_rtl_record_is_whole(rtl_words):
    assert rtl_words.shape == ((1 << 15) + 16, 2)


@pytest.mark.parametrize("column, fraction", [(0, 150), (1, 700)])
def test_model_matches_rtl(rtl_words, column, fraction):
    words = mash.words(27, fraction, rtl_words.shape[0])
    mismatch = np.flatnonzero(words != rtl_words[:, column])
    assert mismatch.size == 0, f"first difference at word {mismatch[0] + 1}"


@pytest.mark.parametrize("column", range(len(SHORT_WORDS)))
def test_model_matches_rtl_on_short_patterns(rtl_short_words, column):
    assert rtl_short_words.shape == ((1 << 15) + 16, len(SHORT_WORDS))
    words = mash.words(*SHORT_WORDS[column], rtl_short_words.shape[0])
    mismatch = np.flatnonzero(words != rtl_short_words[:, column])
    assert mismatch.size == 0, f"first difference at word {mismatch[0] + 1}"


def test_short_records_are_whole_at_any_length():
    # the first words come from reset, and each record is the start of a longer one
    longest = mash.words(27, 700, 40)
    for cycles in (1, 2, 3, 4, 5, 39):
        assert np.array_equal(mash.words(27, 700, cycles), longest[:cycles])


@pytest.mark.parametrize("fraction", [150, 700, 2, 16384])
def test_period_sums_to_fraction(fraction):
    counts = mash.division(27, fraction, 3 * mash.MODULUS)[mash.MODULUS:2 * mash.MODULUS]
    assert counts.sum() == 27 * mash.MODULUS + fraction
    assert 24 <= counts.min() and counts.max() <= 31


def test_phase_error_span_near_four_periods():
    error = mash.phase_error(27, 700, 1, 150e6)
    period = 1 / ((27 + 700 / mash.MODULUS) * 150e6)
    assert 3 * period < error.max() - error.min() < 5 * period


def test_fraction_out_of_range_fails():
    with pytest.raises(ValueError):
        mash.words(27, mash.MODULUS, 10)
