import numpy as np
from scipy.optimize import brentq

# spans of lag either side of zero that carry a cubic, else a quadratic, else a line
CUBIC_POINTS = 8
QUADRATIC_POINTS = 4


class ChargeCurve:
    """Net pump charge per reference cycle against the ref to fdiv lag, from transistor runs.

    Q(t) = q_0 + Σ a_k t^k for t >= 0 and q_0 + Σ b_k t^k for t < 0, fitted by least
    squares with one value at zero lag. Up pulses set the slope at positive lag and
    down pulses at negative lag, so the fit may bend at zero lag and nowhere else.
    The simulated points scatter by about 0.1 fC (1 ps of lag), which interpolation
    through them would turn into fractional spurs of -35 to -65 dBc.
    """

    def __init__(self, lag_s, charge_c):
        lag = np.asarray(lag_s, dtype=float)
        charge = np.asarray(charge_c, dtype=float)
        if lag.ndim != 1 or lag.shape != charge.shape or lag.size < 5:
            raise ValueError("a charge curve needs at least five lags with one charge each")
        if not np.all(np.isfinite(lag)) or not np.all(np.isfinite(charge)):
            raise ValueError("the charge curve holds a value that is not finite")
        if np.any(np.diff(lag) <= 0):
            raise ValueError("the charge curve's lags do not rise")
        if charge[-1] <= charge[0]:
            raise ValueError("the pump charge does not rise with lag")
        self.lag = lag
        self.charge = charge

        # lag in ns and charge in fC keep the least-squares problem well scaled
        scaled = lag * 1e9
        self.orders = [self.order(np.count_nonzero(scaled >= 0)), self.order(np.count_nonzero(scaled < 0))]
        columns = [np.ones_like(scaled)]
        for side, order in enumerate(self.orders):
            on_side = scaled >= 0 if side == 0 else scaled < 0
            for power in range(1, order + 1):
                columns.append(np.where(on_side, scaled**power, 0.0))
        self.coefficients, *_ = np.linalg.lstsq(np.array(columns).T, charge * 1e15, rcond=None)
        self.residual_rms = float(np.sqrt(np.mean((self.evaluate(lag) - charge) ** 2)))

    @staticmethod
    def order(points):
        return 3 if points >= CUBIC_POINTS else 2 if points >= QUADRATIC_POINTS else 1 if points else 0

    def evaluate(self, lag, derivative=False):
        scaled = np.asarray(lag, dtype=float) * 1e9
        result = np.zeros_like(scaled) if derivative else np.full_like(scaled, self.coefficients[0])
        index = 1
        for side, order in enumerate(self.orders):
            on_side = scaled >= 0 if side == 0 else scaled < 0
            for power in range(1, order + 1):
                term = power * scaled ** (power - 1) * 1e9 if derivative else scaled**power
                result = result + np.where(on_side, self.coefficients[index] * term, 0.0)
                index += 1
        return result * 1e-15

    def check(self, lag):
        lag = np.asarray(lag, dtype=float)
        if np.any(lag < self.lag[0]) or np.any(lag > self.lag[-1]):
            raise ValueError(f"lag outside the measured {self.lag[0] * 1e9:.2f} to "
                             f"{self.lag[-1] * 1e9:.2f} ns")
        return lag

    def __call__(self, lag):
        return self.evaluate(self.check(lag))

    def slope(self, lag):
        """dQ/dt at the lag, the pump current."""
        return float(self.evaluate(self.check(lag), derivative=True))

    def lock(self, error=None):
        """Lag at which the mean charge over the error sequence is zero."""
        error = np.zeros(1) if error is None else np.asarray(error, dtype=float)
        # a femtosecond inside either end, so rounding stays within the measured lags
        low = self.lag[0] - error.min() + 1e-15
        high = self.lag[-1] - error.max() - 1e-15
        if low >= high:
            raise ValueError("the error sequence spans more than the measured lags")

        def mean_charge(lag):
            return float(np.mean(self(lag + error)))

        if mean_charge(low) > 0 or mean_charge(high) < 0:
            raise ValueError("the mean pump charge has no zero within the measured lags")
        return brentq(mean_charge, low, high, xtol=1e-15)
