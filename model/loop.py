import numpy as np
from scipy.optimize import brentq

from .filter import Filter
from .pump import ChargeCurve


class Loop:
    """Linear phase-domain loop about its lock point.

    G(s) = K_pd Z(s) (2 pi K_vco / s) / N exp(-s t_div) exp(-s T_ref / 2)

    K_pd = I_cp / (2 pi) is the slope of the pump's charge per cycle against lag,
    Z(s) the filter's transimpedance with its loads, t_div the divider delay and
    T_ref / 2 the sampling delay of a detector that acts once a reference cycle.
    """

    def __init__(self, parameters, f_ref, ratio, curve=None, network=None):
        if f_ref <= 0 or ratio <= 1:
            raise ValueError(f"reference {f_ref} Hz and ratio {ratio} do not make a loop")
        self.f_ref = float(f_ref)
        self.ratio = float(ratio)
        self.f_vco = self.f_ref * self.ratio
        self.kvco = float(parameters["kvco_hz_v"])
        self.divider_delay = float(parameters["divider"]["delay_s"])
        self.curve = curve or ChargeCurve(**parameters["charge_bleed"])
        self.lag = self.curve.lock()
        self.current = self.curve.slope(self.lag)
        if self.current <= 0 or self.kvco <= 0:
            raise ValueError("pump current and oscillator gain must both be positive")
        self.kpd = self.current / (2 * np.pi)
        if network is None:
            measured = parameters["filter"]
            network = Filter(measured["frequency_hz"], measured["z_real"], measured["z_imag"])
        self.filter = network

    def delay(self, s):
        return np.exp(-s * self.divider_delay) * np.exp(-s / (2 * self.f_ref))

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.kpd * self.filter(s) * 2 * np.pi * self.kvco / s / self.ratio * self.delay(s)

    def closed_loop(self, frequency):
        """Output phase over reference phase, divided by N (1 in band)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        gain = self.open_loop(frequency)
        return gain / (1 + gain) / np.exp(-s * self.divider_delay)

    def error_transfer(self, frequency):
        """Output phase over phase added at the oscillator, 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(frequency))

    def crossover(self):
        def magnitude(log_frequency):
            return np.log(np.abs(self.open_loop(10**log_frequency)))

        grid = np.linspace(3, np.log10(self.f_ref / 2), 400)
        values = magnitude(grid)
        falls = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if falls.size == 0:
            raise ValueError("the open-loop gain never crosses unity below half the reference")
        index = falls[-1]
        return 10 ** brentq(magnitude, grid[index], grid[index + 1], xtol=1e-9)

    def phase_margin(self):
        return 180 + np.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """First frequency at which the closed loop falls 3 dB below its value in band."""
        def excess(log_frequency):
            return np.abs(self.closed_loop(10**log_frequency)) - 1 / np.sqrt(2)

        grid = np.linspace(3, np.log10(self.f_ref / 2), 800)
        values = excess(grid)
        if values[0] <= 0:
            raise ValueError("the closed loop is below -3 dB at 1 kHz")
        falls = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if falls.size == 0:
            raise ValueError("the closed loop does not fall 3 dB below half the reference")
        index = falls[0]
        return 10 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-9)
