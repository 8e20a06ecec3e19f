from pathlib import Path

import numpy as np


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: cannot parse {text!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}:{line_number}: non-finite value {text!r}")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_slowly(path, names, lines):
    # line by line, only to name the first bad line
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise ValueError(
                f"{path}:{line_number}: blank line inside the data "
                "(more than one sweep or plot in one file)"
            )
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{line_number}: {len(fields)} fields, header has {len(names)}"
            )
        for field in fields:
            _number(field, path, line_number)


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise ValueError(
            f"{path}:1: no column names (write the file with 'set wr_vecnames')"
        )
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data rows")

    try:
        fields = np.array(" ".join(lines[1:]).split(), dtype=float)
    except ValueError:
        fields = None
    rows = len(lines) - 1
    counts_match = fields is not None and fields.size == rows * len(names)
    if counts_match:
        counts_match = all(len(line.split()) == len(names) for line in lines[1:])
    if not counts_match or not np.all(np.isfinite(fields)):
        _parse_slowly(path, names, lines)
        raise ValueError(f"{path}: cannot parse the data")
    table = fields.reshape(rows, len(names))

    scale = names[0]
    if len(names) > 2 and len(names) % 2 == 0 and names[2] == scale:
        return _pairs(path, names, table)
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:1: repeated column name in {names}")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _pairs(path, names, table):
    # without wr_singlescale every vector brings its own copy of the scale
    scale = names[0]
    if any(name != scale for name in names[0::2]):
        raise ValueError(f"{path}:1: columns do not alternate {scale} and a vector")
    values = names[1::2]
    if scale in values or len(set(values)) != len(values):
        raise ValueError(f"{path}:1: repeated column name in {names}")
    for index in range(2, len(names), 2):
        if not np.array_equal(table[:, index], table[:, 0]):
            raise ValueError(
                f"{path}: scale column {index + 1} differs from column 1, "
                "the vectors do not share one scale"
            )
    data = {scale: table[:, 0].copy()}
    for index, name in enumerate(values):
        data[name] = table[:, 2 * index + 1].copy()
    return data
