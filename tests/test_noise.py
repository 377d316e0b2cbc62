# Noise model tests

import math
from pathlib import Path

import numpy as np
import pytest

from model import noise

CASES = Path(__file__).resolve().parent / "cases"
DT = 12.3e-9


def test_white_spectrum_counts_twice():
    frequency = np.linspace(0.0, 20e9, 2_000_001)
    density = np.full(frequency.shape, 1e-16)
    single = math.sqrt(noise.integrate(frequency, density))
    assert noise.decision_noise(frequency, density, DT) / single == pytest.approx(math.sqrt(2), rel=2e-3)


def test_slow_spectrum_cancels():
    frequency = np.linspace(1e3, 100e3, 10_001)
    density = np.full(frequency.shape, 1e-12)
    single = math.sqrt(noise.integrate(frequency, density))
    assert noise.decision_noise(frequency, density, DT) / single < 0.01


def test_blind_comparator_sees_only_the_stored_zero():
    frequency = np.linspace(0.0, 20e9, 2_000_001)
    density = np.full(frequency.shape, 1e-16)
    single = math.sqrt(noise.integrate(frequency, density))
    blind = noise.decision_noise(frequency, density, DT, response=np.zeros(frequency.shape))
    assert blind / single == pytest.approx(1.0, rel=1e-9)


def synthetic_spectra(terms, cds=(0.0, 50e-15, 100e-15)):
    frequency = np.geomspace(1e6, 1e9, 151)
    spectra = []
    for cd in cds:
        transimpedance = (1 / (2 * math.pi * frequency * 10e-15)) ** 2 / (1 + (frequency / 30e6) ** 2) ** 2
        spectra.append((cd, frequency, terms.density(frequency, cd), transimpedance))
    return spectra


def test_fit_recovers_known_terms():
    known = noise.NoiseTerms(white=1e-16, flicker=2e-10, parallel=9e-28, capacitance=80e-15)
    fitted = noise.fit_noise(synthetic_spectra(known))
    assert fitted.white == pytest.approx(known.white, rel=0.01)
    assert fitted.flicker == pytest.approx(known.flicker, rel=0.01)
    assert fitted.parallel == pytest.approx(known.parallel, rel=0.01)
    assert fitted.capacitance == pytest.approx(known.capacitance, rel=0.01)


def test_fit_holds_a_missing_term_at_zero():
    known = noise.NoiseTerms(white=1e-16, flicker=0.0, parallel=4e-28, capacitance=50e-15)
    fitted = noise.fit_noise(synthetic_spectra(known))
    assert fitted.flicker < 1e-3 * known.white * 1e6
    assert fitted.white == pytest.approx(known.white, rel=0.01)


def test_enc_of_a_flat_output():
    frequency = np.linspace(0.0, 1e9, 1001)
    density = np.full(frequency.shape, 1e-15)
    assert noise.enc(frequency, density, 10e-6) == pytest.approx(1e-3 / 10e-6, rel=1e-9)


def test_sampled_noise_of_one_picofarad():
    assert noise.sampled_noise(1e-12, 26.85) == pytest.approx(64.36e-6, rel=1e-3)


def test_lagrange_is_exact_for_a_parabola():
    points = [0.0, 50e-15, 100e-15]
    values = [x ** 2 + 3 * x + 1 for x in points]
    assert noise.lagrange(points, values, 20e-15) == pytest.approx((20e-15) ** 2 + 60e-15 + 1, rel=1e-12)


def test_spectrum_reads(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1e6 4e-7 1e6 3e-14\n 2e6 3e-7 2e6 4e-14\n 4e6 2e-7 4e6 5e-14\n")
    frequency, output, inputs = noise.read_spectrum(path)
    assert list(frequency) == [1e6, 2e6, 4e6]
    assert list(output) == [4e-7, 3e-7, 2e-7]
    assert list(inputs) == [3e-14, 4e-14, 5e-14]


@pytest.mark.parametrize("name, words", [
    ("noise_not_numeric.txt", "line 3: a field is not a number"),
    ("noise_negative.txt", "line 3: a noise density is negative"),
])
def test_garbled_spectrum_fails(name, words):
    with pytest.raises(noise.SpectrumError) as error:
        noise.read_spectrum(CASES / name)
    assert name in str(error.value)
    assert words in str(error.value)


def test_missing_spectrum_fails():
    with pytest.raises(noise.SpectrumError, match="no_such_noise.txt: no such spectrum file"):
        noise.read_spectrum(CASES / "no_such_noise.txt")
