# Threshold and occupancy tests

import math

import pytest

from model import threshold


@pytest.mark.parametrize("model, transistors", [(640.0, 600.0), (560.0, 600.0)])
def test_agreement_is_a_magnitude(model, transistors):
    assert threshold.agreement(model, transistors) == pytest.approx(40.0)


def test_agreement_of_unequal_values_in_both_orders():
    assert threshold.agreement(612.5, 590.0) == pytest.approx(22.5)
    assert threshold.agreement(590.0, 612.5) == pytest.approx(22.5)


def test_threshold_and_vth_round_trip():
    offset, slope, gain = 0.6e-3, 0.12, 8.5e-6
    vth = threshold.vth_for(600.0, offset, slope, gain)
    assert vth == pytest.approx((600.0 * 8.5e-6 - 0.6e-3) / 0.12)
    assert threshold.threshold_e(vth, offset, slope, gain) == pytest.approx(600.0)


def test_threshold_follows_the_sign_of_the_offset():
    assert threshold.threshold_e(0.0, -0.1e-3, 0.12, 10e-6) == pytest.approx(-10.0)
    assert threshold.threshold_e(0.0, 0.1e-3, 0.12, 10e-6) == pytest.approx(10.0)


def test_decision_gain():
    assert threshold.decision_gain(5.4e-3, 640.0) == pytest.approx(8.4375e-6)
    with pytest.raises(ValueError):
        threshold.decision_gain(5.4e-3, -640.0)
    with pytest.raises(ValueError):
        threshold.decision_gain(-5.4e-3, 640.0)


def test_occupancy_known_values():
    assert threshold.occupancy(600.0, 100.0) == pytest.approx(0.5 * math.erfc(6 / math.sqrt(2)), rel=1e-12)
    assert threshold.occupancy(600.0, 100.0) == pytest.approx(9.866e-10, rel=1e-3)
    assert threshold.occupancy(600.0, 200.0) == pytest.approx(1.350e-3, rel=1e-3)
    assert threshold.occupancy(0.0, 100.0) == pytest.approx(0.5)
