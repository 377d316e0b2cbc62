# S-curve fitter tests

from pathlib import Path

import numpy as np
import pytest

from model import scurve

CASES = Path(__file__).resolve().parent / "cases"


def test_known_answer():
    mu, sigma = scurve.fit_file(CASES / "scurve_600_110.csv")
    assert mu == pytest.approx(600.0, abs=0.5)
    assert sigma == pytest.approx(110.0, abs=0.5)


def test_probability_at_one_sigma():
    assert scurve.hit_probability(710.0, 600.0, 110.0) == pytest.approx(0.841345, abs=1e-6)
    assert scurve.hit_probability(490.0, 600.0, 110.0) == pytest.approx(0.158655, abs=1e-6)


def test_model_points_round_trip():
    charge, hits, trials = scurve.model_points(350.0, 60.0)
    mu, sigma = scurve.fit_scurve(charge, hits, trials)
    assert mu == pytest.approx(350.0, abs=1e-6)
    assert sigma == pytest.approx(60.0, abs=1e-6)


def test_unsorted_points_and_comments(tmp_path):
    rows = (CASES / "scurve_600_110.csv").read_text().splitlines()
    shuffled = [rows[0], rows[1]] + rows[:1:-1]
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join(shuffled) + "\n")
    mu, sigma = scurve.fit_file(path)
    assert mu == pytest.approx(600.0, abs=0.5)
    assert sigma == pytest.approx(110.0, abs=0.5)


def test_binomial_sample_stays_near_its_answer():
    generator = np.random.default_rng(7)
    charge = np.arange(300.0, 901.0, 25.0)
    trials = np.full(charge.shape, 400.0)
    hits = generator.binomial(400, scurve.hit_probability(charge, 600.0, 110.0)).astype(float)
    mu, sigma = scurve.fit_scurve(charge, hits, trials)
    assert mu == pytest.approx(600.0, abs=15.0)
    assert sigma == pytest.approx(110.0, abs=15.0)


@pytest.mark.parametrize("name, words", [
    ("scurve_not_numeric.csv", "line 5: a field is not a number"),
    ("scurve_not_utf8.csv", "line 2: byte 0xb0 is not UTF-8"),
    ("scurve_columns.csv", "line 3: 4 columns"),
    ("scurve_hits_above.csv", "line 4: 1200 hits in 1000 trials"),
    ("scurve_two_points.csv", "line 3: 2 points"),
    ("scurve_falling.csv", "line 6: the hit fraction falls"),
    ("scurve_below_half.csv", "line 6: the hit fraction never crosses 50 %"),
])
def test_garbled_input_fails(name, words):
    with pytest.raises(scurve.ScurveError) as error:
        scurve.fit_file(CASES / name)
    assert name in str(error.value)
    assert words in str(error.value)


def test_missing_file_fails():
    with pytest.raises(scurve.ScurveError, match="no_such_scurve.csv: no such S-curve file"):
        scurve.fit_file(CASES / "no_such_scurve.csv")


def test_header_only_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("charge_e,hits,trials\n")
    with pytest.raises(scurve.ScurveError, match="0 points"):
        scurve.fit_file(path)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "no_header.csv"
    path.write_text("300,2,1000\n500,200,1000\n700,800,1000\n900,998,1000\n")
    with pytest.raises(scurve.ScurveError, match="no_header.csv, line 1: a header row"):
        scurve.fit_file(path)
