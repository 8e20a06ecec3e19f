from typing import NamedTuple

import numpy as np

from .mash import MODULUS, phase_error

# four-term Blackman-Harris, main lobe four bins either side
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)
PERIODS = 8
LOBE = 4

# a spur stands this far above the median of its neighbours on the line grid
PROMINENCE_DB = 10.0
NEIGHBOURS = 32
GAP = 2


def window(size):
    phase = 2 * np.pi * np.arange(size) / size
    a0, a1, a2, a3 = WINDOW
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


class PumpPath:
    """The modulator's accumulated error through the pump's charge curve, as a timing error.

    With the lag at lock t_0 and the accumulated error e[n], the pump delivers
    Q(t_0 + e[n]) in cycle n. Divided by the slope I_cp at t_0 it is the timing
    error that the loop sees: e[n] itself where the curve is straight, and folded
    where it bends.
    """

    def __init__(self, curve, error):
        self.curve = curve
        self.error = np.asarray(error, dtype=float)
        self.lag = curve.lock(self.error)
        self.current = curve.slope(self.lag)

    def __call__(self, error):
        return self.curve(self.lag + error) / self.current


def tones(samples, rate):
    """Peak amplitude of a tone at each bin of the windowed record, DC and its lobe left out."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 * LOBE or not np.all(np.isfinite(samples)):
        raise ValueError("a spectrum needs a finite record of at least 64 samples")
    samples = samples - np.mean(samples)
    weights = window(samples.size)
    amplitude = 2 * np.abs(np.fft.rfft(samples * weights)) / np.sum(weights)
    frequency = np.arange(amplitude.size) * rate / samples.size
    inside = (np.arange(amplitude.size) > LOBE) & (frequency < rate / 2)
    return frequency[inside], amplitude[inside]


def spectrum(loop, path, f_ref):
    """Output phase tones (rad peak) at each bin of the windowed record."""
    frequency, amplitude = tones(path(path.error), f_ref)
    phase = amplitude * 2 * np.pi * loop.f_vco * np.abs(loop.closed_loop(frequency))
    return frequency, phase


def spurs(loop, curve, integer, fraction, f_ref, count=5):
    """Largest output spurs (Hz, dBc) for one word, strongest first."""
    if count < 1:
        raise ValueError(f"at least one spur must be asked for, not {count}")
    error = phase_error(integer, fraction, PERIODS, f_ref)
    path = PumpPath(curve, error)
    frequency, phase = spectrum(loop, path, f_ref)
    # a phase tone of peak phi puts phi / 2 in each sideband
    level = 20 * np.log10(np.maximum(phase, 1e-30) / 2)
    order = np.argsort(level)[::-1]
    peaks = []
    for index in order:
        if all(abs(index - chosen) > LOBE for chosen in peaks):
            peaks.append(index)
        if len(peaks) == count:
            break
    return [(float(frequency[index]), float(level[index])) for index in peaks], path


def folded_error(path):
    """The part of the timing error that the pump curve's bend adds to e[n]."""
    return path(path.error) - path.error


def folded_spur(loop, path, f_ref):
    """Strongest output line (Hz, rad peak) of the part that the pump curve adds to the error.

    Where the curve is straight this part is zero, so its lines are the fractional
    spurs that the folding makes, apart from the modulator's own shaped lines.
    """
    frequency, amplitude = tones(folded_error(path), f_ref)
    phase = amplitude * 2 * np.pi * loop.f_vco * np.abs(loop.closed_loop(frequency))
    peak = int(np.argmax(phase))
    return float(frequency[peak]), float(phase[peak])


def folded_line(line):
    """Line number on the grid f_ref / 2^15, folded about DC and half the reference."""
    line = np.abs(np.asarray(line)) % MODULUS
    return np.minimum(line, MODULUS - line)


def line_levels(loop, record, f_ref):
    """Output level (dBc) of each line on the grid f_ref / 2^15, indexed by line number.

    The record holds whole modulator periods, so each line falls on one bin, and the
    four-term window leaks nothing into bins four or more away. DC and half the
    reference carry no level (NaN).
    """
    record = np.asarray(record, dtype=float)
    periods, rest = divmod(record.size, MODULUS)
    if rest or periods <= LOBE:
        raise ValueError(f"a line spectrum needs more than {LOBE} whole modulator periods")
    frequency, amplitude = tones(record, f_ref)
    bins = np.rint(frequency * record.size / f_ref).astype(int)
    on_grid = bins % periods == 0
    phase = amplitude[on_grid] * 2 * np.pi * loop.f_vco * np.abs(loop.closed_loop(frequency[on_grid]))
    levels = np.full(MODULUS // 2 + 1, np.nan)
    levels[bins[on_grid] // periods] = 20 * np.log10(np.maximum(phase, 1e-30) / 2)
    return levels


def prominence(levels):
    """Each line's level above the median of its 60 neighbours (dB).

    The neighbours are the lines within 32 of it, the nearest 2 either side left out,
    folded about DC and half the reference like the spectrum itself.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size != MODULUS // 2 + 1:
        raise ValueError(f"a line spectrum holds {MODULUS // 2 + 1} lines, not {levels.size}")
    offsets = np.concatenate((np.arange(-NEIGHBOURS, -GAP), np.arange(GAP + 1, NEIGHBOURS + 1)))
    neighbours = folded_line(np.arange(levels.size)[:, None] + offsets[None, :])
    return levels - np.nanmedian(levels[neighbours], axis=1)


class Spur(NamedTuple):
    frequency_hz: float
    error_pct: float
    prominence_db: float
    level_dbc: float


def located_spur(levels, fraction, f_ref):
    """The most prominent line and its distance from X f_ref / 2^15, or None where no line stands out.

    The most prominent line is the one standing highest above the median of its
    neighbours, and it must stand at least PROMINENCE_DB. The error is its distance
    from X f_ref / 2^15 in percent of that frequency.
    """
    expected = int(folded_line(fraction))
    if expected == 0:
        raise ValueError(f"fraction {fraction} puts no fractional spur on the grid")
    height = prominence(levels)
    if np.all(np.isnan(height)):
        raise ValueError("the line spectrum holds no level")
    line = int(np.nanargmax(height))
    if height[line] < PROMINENCE_DB:
        return None
    return Spur(line * f_ref / MODULUS, 100 * abs(line - expected) / expected,
                float(height[line]), float(levels[line]))
