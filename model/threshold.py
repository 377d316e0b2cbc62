# Threshold and occupancy

import math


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


def agreement(model, transistors):
    return abs(model - transistors)
