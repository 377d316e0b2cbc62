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


def test_tail_point_of_one_in_a_million():
    assert threshold.tail_point(1e-6) == pytest.approx(4.7534, abs=1e-4)
    assert threshold.occupancy(threshold.tail_point(1e-6), 1.0) == pytest.approx(1e-6, rel=1e-9)


@pytest.mark.parametrize("sigma, allowed", [(0.0, 126.22), (100.0, 77.02), (112.1, 58.02)])
def test_dispersion_allowed_known_values(sigma, allowed):
    assert threshold.dispersion_allowed(600.0, sigma, 1e-6) == pytest.approx(allowed, abs=0.05)


def test_dispersion_allowed_meets_the_limit():
    allowed = threshold.dispersion_allowed(600.0, 100.0, 1e-6)
    assert threshold.matrix_occupancy(600.0, 100.0, allowed) == pytest.approx(1e-6, rel=1e-9)
    assert threshold.matrix_occupancy(600.0, 100.0, 1.1 * allowed) > 2e-6


def test_no_dispersion_allowed_over_the_limit():
    assert threshold.dispersion_allowed(600.0, 130.0, 1e-6) is None
    assert threshold.dispersion_allowed(600.0, 600.0 / threshold.tail_point(1e-6), 1e-6) is None


def test_matrix_occupancy_at_the_measured_dispersion():
    assert threshold.matrix_occupancy(600.0, 112.1, 63.2) == pytest.approx(1.56e-6, rel=0.01)
    assert threshold.matrix_occupancy(600.0, 112.1, 0.0) == pytest.approx(threshold.occupancy(600.0, 112.1))
