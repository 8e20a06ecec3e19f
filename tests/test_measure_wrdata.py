from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_single_scale_file_from_ngspice():
    data = read_wrdata(CASES / "wrdata_single.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["time"].size == 85
    assert np.all(np.diff(data["time"]) > 0)
    assert data["time"][-1] == pytest.approx(2e-9)
    assert data["v(a)"].max() == pytest.approx(1.2)
    assert 0 < data["v(b)"].max() < 1.2


def test_paired_scales_give_the_same_vectors():
    single = read_wrdata(CASES / "wrdata_single.txt")
    pairs = read_wrdata(CASES / "wrdata_pairs.txt")
    assert list(pairs) == list(single)
    for name in single:
        np.testing.assert_array_equal(pairs[name], single[name])


def test_column_order_is_kept(tmp_path):
    path = tmp_path / "swap.txt"
    path.write_text(" time v(fdiv) v(ref)\n 0 1 2\n 1e-9 3 4\n")
    data = read_wrdata(path)
    np.testing.assert_array_equal(data["v(fdiv)"], [1, 3])
    np.testing.assert_array_equal(data["v(ref)"], [2, 4])


def test_trailing_blank_lines_are_accepted(tmp_path):
    path = tmp_path / "tail.txt"
    path.write_text("time v(a)\n0 1\n1 2\n\n\n")
    assert read_wrdata(path)["v(a)"].tolist() == [1, 2]


def write(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("time v(a)\n", "no data rows"),
        ("0 1\n1 2\n", "no column names"),
        ("time v(a)\n0 1\n1 x\n", "cannot parse"),
        ("time v(a)\n0 1\n1\n", "1 fields"),
        ("time v(a)\n0 1\n1 2 3\n", "3 fields"),
        ("time v(a)\n0 1\n1 nan\n", "non-finite"),
        ("time v(a)\n0 1\n\n1 2\n", "blank line"),
        ("time v(a) v(a)\n0 1 1\n", "repeated"),
        ("time v(a) time v(b)\n0 1 0 2\n1 1 1.5 2\n", "differs"),
    ],
)
def test_garbled_files_fail(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_paired_file_without_names_is_rejected(tmp_path):
    lines = (CASES / "wrdata_pairs.txt").read_text().splitlines()[1:]
    path = write(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
