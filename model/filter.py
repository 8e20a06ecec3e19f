import numpy as np
from scipy.optimize import least_squares

# R1, C1, C2, R3, C3 as drawn, the start of the fit
DRAWN = (13.6e3, 37.5e-12, 1.5e-12, 4.72e3, 2.2e-12)
FIT_BAND = (3e3, 30e6)
# the network stands in for the measured impedance only in the step response
FIT_TOLERANCE = 0.1


def transimpedance(s, r1, c1, c2, r3, c3):
    """vctrl over the pump current into `in` for R1 C1 in series, C2, and R3 C3."""
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1 / admittance / (1 + s * r3 * c3)


class Filter:
    """The filter's simulated impedance with its loads, and a network fitted to it.

    Within the simulated frequencies the impedance is interpolated in log frequency
    (magnitude in log, phase unwrapped); outside them the fitted network is used.
    """

    def __init__(self, frequency_hz, z_real, z_imag):
        frequency = np.asarray(frequency_hz, dtype=float)
        impedance = np.asarray(z_real, dtype=float) + 1j * np.asarray(z_imag, dtype=float)
        if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 20:
            raise ValueError("the filter impedance needs at least twenty frequencies")
        if not np.all(np.isfinite(impedance)) or np.any(frequency <= 0):
            raise ValueError("the filter impedance holds a value that is not finite")
        band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
        if np.count_nonzero(band) < 10:
            raise ValueError("the filter impedance does not cover 3 kHz to 30 MHz")
        s = 2j * np.pi * frequency[band]
        measured = impedance[band]

        def residual(scale):
            ratio = np.log(transimpedance(s, *(np.array(DRAWN) * np.exp(scale))) / measured)
            return np.concatenate((ratio.real, ratio.imag))

        fit = least_squares(residual, np.zeros(5), bounds=(-2, 2))
        self.values = np.array(DRAWN) * np.exp(fit.x)
        error = np.abs(transimpedance(s, *self.values) / measured - 1)
        self.fit_error = float(np.max(error))
        if self.fit_error > FIT_TOLERANCE:
            raise ValueError(f"the filter network fits its impedance only within {self.fit_error:.1%}")
        self.r1, self.c1, self.c2, self.r3, self.c3 = self.values
        self.frequency = frequency
        self.log_magnitude = np.log(np.abs(impedance))
        self.phase = np.unwrap(np.angle(impedance))

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        frequency = np.abs(s.imag) / (2 * np.pi)
        inside = (frequency >= self.frequency[0]) & (frequency <= self.frequency[-1])
        result = np.array(transimpedance(s, *self.values), dtype=complex)
        if np.any(inside):
            position = np.log(frequency[inside])
            magnitude = np.exp(np.interp(position, np.log(self.frequency), self.log_magnitude))
            phase = np.interp(position, np.log(self.frequency), self.phase)
            result[inside] = magnitude * np.exp(1j * phase)
        return result

    def state_space(self):
        """States v(zero), v(in), v(vctrl); the input is the pump current into `in`."""
        r1, c1, c2, r3, c3 = self.values
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0],
                      [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
                      [0, 1 / (r3 * c3), -1 / (r3 * c3)]])
        b = np.array([0, 1 / c2, 0])
        return a, b
