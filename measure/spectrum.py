import numpy as np

from .checks import positive, signal

# four-term Blackman-Harris: sidelobes below -92 dB, main lobe 4 bins each side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE_BINS = 4
WINDOWS = ("blackman-harris", "rectangular")


def resample(t, v, samples=None, start=None, endpoint=True):
    t, v = signal(t, v)
    start = t[0] if start is None else start
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start!r} lies outside the record")
    if samples is None:
        step = np.median(np.diff(t))
        samples = int(np.floor((t[-1] - start) / step)) + 1
    if int(samples) != samples or samples < 2:
        raise ValueError(f"samples must be an integer of at least 2, got {samples}")
    uniform = np.linspace(start, t[-1], int(samples), endpoint=endpoint)
    return uniform, np.interp(uniform, t, v)


def _blackman_harris(size):
    phase = 2 * np.pi * np.arange(size) / (size - 1)
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def tone_amplitude(t, v, f, window="blackman-harris", samples=None):
    if window not in WINDOWS:
        raise ValueError(f"window must be one of {WINDOWS}, got {window!r}")
    f = positive("frequency", f)
    t, v = signal(t, v)
    span = t[-1] - t[0]

    if window == "rectangular":
        # coherent: the last whole number of cycles of f, endpoint left out
        cycles = np.floor(span * f)
        if cycles < 1:
            raise ValueError(f"record of {span:.6g} s is shorter than one cycle of {f:.6g} Hz")
        start = max(t[0], t[-1] - cycles / f)
        time, value = resample(t, v, samples, start=start, endpoint=False)
        weights = np.ones(time.size)
    else:
        if f * span < MAIN_LOBE_BINS:
            raise ValueError(
                f"record of {span:.6g} s is too short to part {f:.6g} Hz from DC "
                f"({MAIN_LOBE_BINS} cycles needed)"
            )
        time, value = resample(t, v, samples)
        weights = _blackman_harris(time.size)
    if f * (time[1] - time[0]) >= 0.5:
        raise ValueError(f"{f:.6g} Hz lies above half the resampling rate")

    phasor = np.sum(weights * value * np.exp(-2j * np.pi * f * (time - time[0])))
    return 2 * abs(phasor) / np.sum(weights)


def tone_dbc(t, v, f, carrier, window="blackman-harris", samples=None):
    f = positive("frequency", f)
    carrier = positive("carrier", carrier)
    t, v = signal(t, v)
    span = t[-1] - t[0]
    if window == "blackman-harris" and abs(f - carrier) * span < MAIN_LOBE_BINS:
        raise ValueError(
            f"record of {span:.6g} s cannot part {f:.6g} Hz from the carrier at "
            f"{carrier:.6g} Hz"
        )
    tone = tone_amplitude(t, v, f, window, samples)
    reference = tone_amplitude(t, v, carrier, window, samples)
    if tone <= 0 or reference <= 0:
        raise ValueError("tone or carrier amplitude is zero, no ratio in dB")
    return 20 * np.log10(tone / reference)


def fm_spur_dbc(amplitude_v, kvco_hz_per_v, f_mod):
    amplitude = positive("amplitude", amplitude_v)
    kvco = positive("kvco", kvco_hz_per_v)
    f_mod = positive("modulation frequency", f_mod)
    return 20 * np.log10(kvco * amplitude / (2 * f_mod))
