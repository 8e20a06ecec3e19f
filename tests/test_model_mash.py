import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import mash

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/mash_words_tb.sv"


@pytest.fixture(scope="module")
def rtl_words(tmp_path_factory):
    # a missing simulator fails the test, it is never skipped
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("mash")
    compiled = folder / "mash_words.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "mash_words_tb",
                            "-o", str(compiled), str(ROOT / "rtl/mash.sv"), str(BENCH)],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    output = folder / "words.txt"
    run = subprocess.run(["vvp", "-n", str(compiled), f"+out={output}"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "mash_words:" in run.stdout, run.stdout
    return np.loadtxt(output, dtype=int)


def test_rtl_record_is_whole(rtl_words):
    assert rtl_words.shape == ((1 << 15) + 16, 2)


@pytest.mark.parametrize("column, fraction", [(0, 150), (1, 700)])
def test_model_matches_rtl(rtl_words, column, fraction):
    words = mash.words(27, fraction, rtl_words.shape[0])
    mismatch = np.flatnonzero(words != rtl_words[:, column])
    assert mismatch.size == 0, f"first difference at word {mismatch[0] + 1}"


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
