import numpy as np

from .mash import phase_error

BAND = (10e3, 75e6)
HARMONICS = 3
OFFSETS = (10e3, 100e3, 1e6, 10e6)
# the modulator's lines are spread over a tenth of a decade about each offset
LINE_SPREAD = 10 ** 0.05


def log_interpolate(frequency, known_frequency, known_density):
    known_frequency = np.asarray(known_frequency, dtype=float)
    known_density = np.asarray(known_density, dtype=float)
    if np.any(known_density <= 0) or np.any(np.diff(known_frequency) <= 0):
        raise ValueError("a noise density must be positive on rising frequencies")
    frequency = np.clip(frequency, known_frequency[0], known_frequency[-1])
    return np.exp(np.interp(np.log(frequency), np.log(known_frequency), np.log(known_density)))


def pump_density(parameters, loop, frequency):
    """Cycle-averaged pump current noise (A^2/Hz), each state weighted by its share of the period.

    The bleed conducts the whole period. The up source alone conducts for the lag,
    both sources for the reset pulse, and neither for the rest.
    """
    noise = parameters["noise"]
    reset = float(parameters["reset_pulse_s"])
    period = 1 / loop.f_ref
    up = loop.lag / period
    both = reset / period
    idle = 1 - up - both
    if not 0 < up < 1 or not 0 < both < 1 or idle <= 0:
        raise ValueError(f"pump duty {up:.3f} with reset {both:.3f} of the period is not possible")
    known = noise["frequency_hz"]
    return {
        "bleed": log_interpolate(frequency, known, noise["pump_bleed_a2_hz"]),
        "pump_up": up * log_interpolate(frequency, known, noise["pump_up_a2_hz"]),
        "pump_reset": both * log_interpolate(frequency, known, noise["pump_both_a2_hz"]),
        "pump_idle": idle * log_interpolate(frequency, known, noise["pump_off_a2_hz"]),
    }, {"up": up, "reset": both}


def sensitivity_series(phase, rad_per_c):
    """Fourier series of the oscillator's phase shift per charge, fitted to the kicks."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(rad_per_c, dtype=float)
    if phase.size < 2 * HARMONICS + 1 or phase.shape != value.shape:
        raise ValueError(f"at least {2 * HARMONICS + 1} kicks are needed for the sensitivity")
    columns = [np.ones_like(phase)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, value, rcond=None)

    def series(angle):
        angle = np.asarray(angle, dtype=float)
        total = coefficients[0] * np.ones_like(angle)
        for harmonic in range(1, HARMONICS + 1):
            total = total + coefficients[2 * harmonic - 1] * np.cos(harmonic * angle) \
                + coefficients[2 * harmonic] * np.sin(harmonic * angle)
        return total

    return series


def oscillator_density(parameters, frequency):
    """Oscillator phase noise (rad^2/Hz) from its sensitivity and its noise at points of the cycle.

    S(f) = [mean g(theta)^2 S_white(theta) + (mean g(theta) sqrt(S_excess(theta, f)))^2] / (2 pi f)^2

    g is the phase shift per charge between the tank nodes, S the differential noise
    current with the tank held at that point. The second half of the cycle has the
    same noise as the first.
    """
    oscillator = parameters["oscillator"]
    series = sensitivity_series(oscillator["phase_rad"], oscillator["rad_per_c"])
    tank = oscillator["noise"]
    angle = np.asarray(tank["angle_rad"], dtype=float)
    white = np.asarray(tank["high_a2_hz"], dtype=float)
    low = np.asarray(tank["low_a2_hz"], dtype=float)
    angles = np.concatenate((angle, angle + np.pi))
    gains = series(angles)
    whites = np.concatenate((white, white))
    white_term = np.mean(gains**2 * whites)
    excess = np.array([np.maximum(log_interpolate(frequency, tank["low_frequency_hz"], row) - level, 0)
                       for row, level in zip(low, white)])
    excess = np.concatenate((excess, excess))
    flicker_term = np.mean(gains[:, None] * np.sqrt(excess), axis=0) ** 2
    return (white_term + flicker_term) / (2 * np.pi * frequency) ** 2


def modulator_lines(integer, fraction, f_ref, periods=4, effective=None):
    """Power of each line of the modulator's timing error (s^2), whole modulator periods.

    `effective` maps the accumulated error to the pump's charge over its slope, so
    the lines carry the pump curve's folding as well.
    """
    error = phase_error(integer, fraction, periods, f_ref)
    timing = error if effective is None else effective(error)
    timing = timing - np.mean(timing)
    size = timing.size
    spectrum = np.fft.rfft(timing) / size
    power = 2 * np.abs(spectrum) ** 2
    frequency = np.arange(power.size) * f_ref / size
    return frequency[1:-1], power[1:-1]


def output_noise(parameters, loop, frequency, integer, fraction, effective=None, lines=None):
    """Output phase noise of each source (rad^2/Hz) on the grid, and the modulator's lines (rad^2).

    `lines` are the modulator's lines from modulator_lines, where they are already known.
    """
    s = 2j * np.pi * frequency
    vco_gain = 2 * np.pi * loop.kvco / s
    error = loop.error_transfer(frequency)
    through = loop.closed_loop(frequency)
    impedance = loop.filter(s)

    pumps, duty = pump_density(parameters, loop, frequency)
    sources = {name: density * np.abs(impedance * vco_gain * error) ** 2 for name, density in pumps.items()}

    filter_noise = parameters["filter"]
    sources["filter"] = log_interpolate(frequency, filter_noise["noise_frequency_hz"],
                                        filter_noise["noise_v2_hz"]) * np.abs(vco_gain * error) ** 2
    sources["oscillator"] = oscillator_density(parameters, frequency) * np.abs(error) ** 2

    # divider: white edge jitter of its output driver, once a reference cycle
    noise = parameters["noise"]
    divider = parameters["divider"]
    edge_jitter = noise["driver_v2"] / divider["edge_slope_v_s"] ** 2
    timing = 2 * edge_jitter / loop.f_ref
    sources["divider"] = timing * (2 * np.pi * loop.f_vco) ** 2 * np.abs(through) ** 2 * np.ones_like(frequency)

    # buffers: additive noise on the swing, inside the loop (divider) and outside it (clock)
    oscillator = parameters["oscillator"]
    buffer_phase = 2 * noise["buffer_v2_hz"] / oscillator["buffer_amplitude_v"] ** 2
    sources["buffers"] = buffer_phase * (np.abs(through) ** 2 + 1)

    if lines is None:
        lines = modulator_lines(integer, fraction, loop.f_ref, effective=effective)
    line_frequency, line_power = lines
    transfer = np.abs(loop.closed_loop(line_frequency)) ** 2 * (2 * np.pi * loop.f_vco) ** 2
    lines = (line_frequency, line_power * transfer)
    return sources, lines, duty


def jitter(parameters, loop, integer, fraction, effective=None, points=2000, band=BAND, lines=None):
    """Integrated jitter (s rms) over the band, and each source's share of its square.

    The band ends at half the reference where that is lower.
    """
    band = (band[0], min(band[1], loop.f_ref / 2))
    if not 0 < band[0] < band[1]:
        raise ValueError(f"the band {band[0]:.3g} to {band[1]:.3g} Hz holds no frequencies")
    frequency = np.geomspace(band[0], band[1], points)
    sources, (line_frequency, line_power), duty = output_noise(
        parameters, loop, frequency, integer, fraction, effective, lines)
    variance = {name: float(np.trapezoid(density, frequency)) for name, density in sources.items()}
    inside = (line_frequency >= band[0]) & (line_frequency <= band[1])
    variance["modulator"] = float(np.sum(line_power[inside]))
    total = sum(variance.values())
    seconds = np.sqrt(total) / (2 * np.pi * loop.f_vco)
    shares = {name: value / total for name, value in variance.items()}
    return seconds, shares, duty


def phase_noise(parameters, loop, integer, fraction, offsets=OFFSETS, effective=None, lines=None):
    """Single-sideband phase noise L(f) (dBc/Hz) of every source together at each offset.

    The modulator's lines count as a density, their power over a tenth of a decade
    about the offset divided by its width, as in the noise plot.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not np.all(offsets > 0) or np.any(offsets >= loop.f_ref / 2):
        raise ValueError(f"phase-noise offsets must lie between 0 and half the reference, not {offsets}")
    sources, (line_frequency, line_power), _ = output_noise(
        parameters, loop, offsets, integer, fraction, effective, lines)
    density = sum(sources.values())
    for index, offset in enumerate(offsets):
        low, high = offset / LINE_SPREAD, offset * LINE_SPREAD
        inside = (line_frequency >= low) & (line_frequency < high)
        density[index] += np.sum(line_power[inside]) / (high - low)
    return 10 * np.log10(density / 2)
