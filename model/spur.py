import numpy as np

from .mash import MODULUS, phase_error

# four-term Blackman-Harris, main lobe four bins either side
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)
PERIODS = 8
LOBE = 4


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


def folded_spur(loop, path, f_ref):
    """Strongest output line (Hz, rad peak) of the part that the pump curve adds to the error.

    Where the curve is straight this part is zero, so its lines are the fractional
    spurs that the folding makes, apart from the modulator's own shaped lines.
    """
    folded = path(path.error) - path.error
    frequency, amplitude = tones(folded, f_ref)
    phase = amplitude * 2 * np.pi * loop.f_vco * np.abs(loop.closed_loop(frequency))
    peak = int(np.argmax(phase))
    return float(frequency[peak]), float(phase[peak])


def expected_location(fraction, f_ref):
    """The fractional spur at X f_ref / 2^15, folded to below half the reference."""
    location = (fraction % MODULUS) * f_ref / MODULUS
    return min(location, f_ref - location)
