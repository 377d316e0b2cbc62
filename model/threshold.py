# Threshold and occupancy

import math
from statistics import NormalDist

# The untrimmed threshold dispersion of the last sign-off run (dispersion row,
# 30 mismatch samples at tt, extracted layout). Update it after the next run.
MEASURED_DISPERSION_E = 78.1


def trip_voltage(vth, offset, slope):
    """Follower-output step that trips the comparator at a given vth (V)."""
    return offset + slope * vth


def decision_gain(trip, charge):
    """Charge gain seen at the decision (V per electron): the settled step that
    trips the comparator over the charge of a hit that just trips it."""
    if charge <= 0 or trip <= 0:
        raise ValueError(f"no decision gain from a trip step of {trip:g} V and a hit of {charge:g} e")
    return trip / charge


def threshold_e(vth, offset, slope, gain):
    return trip_voltage(vth, offset, slope) / gain


def vth_for(charge, offset, slope, gain):
    """vth that puts the threshold at a given charge (e)."""
    return (charge * gain - offset) / slope


def occupancy(threshold, sigma):
    """Share of empty crossings that report a hit."""
    return 0.5 * math.erfc(threshold / (math.sqrt(2.0) * sigma))


def tail_point(probability):
    """Threshold in sigmas above which a Gaussian holds the given probability."""
    if not 0 < probability < 0.5:
        raise ValueError(f"no tail point for a probability of {probability:g}")
    return -NormalDist().inv_cdf(probability)


def matrix_occupancy(threshold, sigma, dispersion):
    """Occupancy averaged over a Gaussian spread of pixel thresholds."""
    return occupancy(threshold, math.hypot(sigma, dispersion))


def dispersion_allowed(threshold, sigma, limit):
    """Largest threshold dispersion that keeps the matrix-average occupancy at
    the limit, or None when the noise alone already exceeds it."""
    total = threshold / tail_point(limit)
    if sigma >= total:
        return None
    return math.sqrt(total ** 2 - sigma ** 2)


def agreement(model, transistors):
    return abs(model - transistors)
