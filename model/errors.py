import math

import numpy as np

BOLTZMANN = 1.380649e-23


def interpolated(levels, values):
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    return lambda v: np.interp(v, levels, values)


class RetentionModel:
    """Bit-error probability of a stored high against hold time.

    The storage node decays as C_sn(V) dV/dt = -I_leak(V, T), so the time to fall from the
    stored level V_0 to V is t(V) = integral from V to V_0 of C_sn(v) / I_leak(v, T) dv.
    The read goes wrong when the node is below V_trip plus the noise frozen at the write
    (sigma_kTC), the sense amplifier's untrimmed offset referred to the node
    (sigma_offset / gain) and the spread of the cell's own trip level (sigma_cell, the
    storage and read devices' mismatch), so P_error(t) = Phi((V_trip - V_sn(t)) / sigma_sn).
    """

    def __init__(self, C_sn, I_leak, V_0, V_trip, sigma_kTC, sigma_offset, gain, sigma_cell=0.0):
        if gain <= 0:
            raise ValueError("the latch input must rise with the storage level")
        self.C_sn = C_sn
        self.I_leak = I_leak
        self.V_0 = V_0
        self.V_trip = V_trip
        self.sigma_kTC = sigma_kTC
        self.sigma_offset = sigma_offset
        self.gain = gain
        self.sigma_cell = sigma_cell
        self.sigma_sn = math.sqrt(sigma_kTC ** 2 + (sigma_offset / gain) ** 2 + sigma_cell ** 2)

        # the table stops at half the trip level, where P_error is 1 for any sigma_sn of interest,
        # because near 0 V the leakage falls to femtoamperes and changes sign
        self.levels = np.linspace(V_0, 0.5 * V_trip, 2000)
        current = I_leak(self.levels)
        if np.any(current <= 0):
            raise ValueError("the leakage does not discharge the node over the whole range")
        rate = C_sn(self.levels) / current
        steps = 0.5 * (rate[1:] + rate[:-1]) * -np.diff(self.levels)
        self.times = np.concatenate([[0.0], np.cumsum(steps)])

    def decay_time(self, V):
        """t(V), time for the node to fall from V_0 to V."""
        if not self.levels[-1] <= V <= self.V_0:
            raise ValueError(f"{V:.3f} V lies outside the decay from {self.V_0:.3f} V")
        return float(np.interp(V, self.levels[::-1], self.times[::-1]))

    def V_sn(self, t_hold):
        return np.interp(t_hold, self.times, self.levels)

    def P_error(self, t_hold):
        margin = (self.V_sn(t_hold) - self.V_trip) / self.sigma_sn
        return 0.5 * np.vectorize(math.erfc)(margin / math.sqrt(2))

    def t_ret(self, P):
        """Hold at which P_error reaches P."""
        z = normal_quantile(1 - P)
        return self.decay_time(self.V_trip + z * self.sigma_sn)


def normal_quantile(p):
    """Inverse of the standard normal distribution, by bisection on erfc."""
    if not 0 < p < 1:
        raise ValueError("probability outside (0, 1)")
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < p:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def kTC(C, temperature_c):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / C)
