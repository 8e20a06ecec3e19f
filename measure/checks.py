import numpy as np


def as_array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name}: non-finite value at index {bad[0]}")
    return array


def increasing(name, values, minimum=1):
    array = as_array(name, values, minimum)
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0]
        raise ValueError(
            f"{name}: not increasing at index {index + 1} "
            f"({array[index]:.6g} then {array[index + 1]:.6g})"
        )
    return array


def signal(t, v, minimum=2):
    time = increasing("time", t, minimum)
    value = as_array("signal", v, minimum)
    if value.size != time.size:
        raise ValueError(f"time has {time.size} points but signal has {value.size}")
    return time, value


def positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be positive and finite, got {value!r}")
    return number


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise ValueError(f"{name}: must be finite, got {value!r}")
    return number
