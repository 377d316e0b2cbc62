# Channel noise

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

BOLTZMANN = 1.380649e-23


class SpectrumError(ValueError):
    pass


def read_spectrum(path):
    """Frequency, output density (V/sqrt(Hz)) and input density (A/sqrt(Hz))
    from the wrdata table of a .noise analysis."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such spectrum file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise SpectrumError(f"{path}, line {number}: {len(fields)} fields where 4 were expected")
        frequency, output, frequency_again, inputs = spice.numbers(fields, f"{path}, line {number}", SpectrumError)
        if frequency <= 0 or frequency != frequency_again:
            raise SpectrumError(f"{path}, line {number}: the frequencies {fields[0]} and {fields[2]} are not one positive value")
        if output < 0 or inputs <= 0:
            raise SpectrumError(f"{path}, line {number}: a noise density is negative or zero")
        if rows and frequency <= rows[-1][0]:
            raise SpectrumError(f"{path}, line {number}: the frequency does not rise")
        rows.append((frequency, output, inputs))
    if len(rows) < 3:
        raise SpectrumError(f"{path}: {len(rows)} frequencies, at least 3 are needed")
    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2]


def integrate(frequency, density):
    return float(np.trapezoid(density, frequency))


@dataclass
class NoiseTerms:
    """Input noise of a charge amplifier: series white (V^2/Hz), series 1/f
    (V^2, over f), parallel (A^2/Hz) and the amplifier's own input capacitance (F)."""
    white: float
    flicker: float
    parallel: float
    capacitance: float

    def parts(self, frequency, cd):
        """Input-referred current density of each term at detector capacitance cd, A^2/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        reactance = (2 * math.pi * frequency * (cd + self.capacitance)) ** 2
        return {
            "white": reactance * self.white,
            "flicker": reactance * self.flicker / frequency,
            "parallel": np.full_like(frequency, self.parallel),
        }

    def density(self, frequency, cd):
        return sum(self.parts(frequency, cd).values())


def _fit_terms(spectra, capacitance):
    """Least squares of the three terms at a fixed input capacitance. Each point's
    relative error is weighted by its share of the output noise, and a term that
    would come out negative is held at zero."""
    rows, targets, weights = [], [], []
    for cd, frequency, density, transimpedance in spectra:
        reactance = (2 * math.pi * frequency * (cd + capacitance)) ** 2
        rows.append(np.column_stack([reactance, reactance / frequency, np.ones_like(frequency)]))
        targets.append(density)
        share = transimpedance * density * np.gradient(frequency)
        weights.append(np.sqrt(share / share.sum()) / density)
    design = np.vstack(rows)
    target = np.concatenate(targets)
    weight = np.concatenate(weights)

    best = None
    for mask in ((1, 1, 1), (1, 1, 0), (1, 0, 1), (0, 1, 1), (1, 0, 0), (0, 1, 0), (0, 0, 1)):
        columns = [index for index, keep in enumerate(mask) if keep]
        scaled = design[:, columns] * weight[:, None]
        norms = np.linalg.norm(scaled, axis=0)
        solution, *_ = np.linalg.lstsq(scaled / norms, target * weight, rcond=None)
        solution = solution / norms
        if np.any(solution < 0):
            continue
        coefficients = np.zeros(3)
        coefficients[columns] = solution
        cost = float(np.sum(((design @ coefficients - target) * weight) ** 2))
        if best is None or cost < best[1]:
            best = (coefficients, cost)
    return best


def fit_noise(spectra, low=1e-16, high=2e-12):
    """Fit NoiseTerms to spectra given as (cd, frequency, input density in A^2/Hz,
    transimpedance squared). The input capacitance is searched on a log scale."""
    if len(spectra) < 2:
        raise SpectrumError("the noise fit needs spectra at two detector capacitances or more")
    for cd, frequency, density, transimpedance in spectra:
        if np.any(density <= 0) or np.any(transimpedance <= 0):
            raise SpectrumError(f"the spectrum at Cd {cd * 1e15:g} fF has a density of zero or less")

    grid = np.geomspace(low, high, 81)
    costs = [_fit_terms(spectra, capacitance)[1] for capacitance in grid]
    index = int(np.argmin(costs))
    left = math.log(grid[max(index - 1, 0)])
    right = math.log(grid[min(index + 1, len(grid) - 1)])

    # refine by golden section in log capacitance
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if _fit_terms(spectra, math.exp(inner_left))[1] < _fit_terms(spectra, math.exp(inner_right))[1]:
            right = inner_right
        else:
            left = inner_left
    capacitance = math.exp((left + right) / 2)
    coefficients, _ = _fit_terms(spectra, capacitance)
    return NoiseTerms(white=coefficients[0], flicker=coefficients[1], parallel=coefficients[2],
                      capacitance=capacitance)


def enc(frequency, output_density, gain):
    """Equivalent noise charge in electrons: output noise (V^2/Hz at the follower)
    integrated over the band, over the charge gain (V per electron)."""
    return math.sqrt(integrate(frequency, output_density)) / gain


def decision_weight(frequency, dt, response=None):
    """|H(f) - exp(-j 2 pi f dt)|^2. The decision sees the follower output through
    the comparator's response H, less the zero that az1 stored dt earlier. With
    no response given, H is one."""
    frequency = np.asarray(frequency, dtype=float)
    if response is None:
        response = np.ones_like(frequency)
    return np.abs(response - np.exp(-2j * math.pi * frequency * dt)) ** 2


def decision_noise(frequency, output_density, dt, response=None):
    """rms noise at the decision, in the units of the density's square root."""
    weight = decision_weight(frequency, dt, response)
    return math.sqrt(integrate(frequency, output_density * weight))


def sampled_noise(capacitance, temperature):
    """kT/C of a node left floating, in V rms."""
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)


def lagrange(points, values, at):
    """Value at 'at' of the polynomial through (points, values), element by element."""
    total = 0.0
    for index, point in enumerate(points):
        basis = 1.0
        for other_index, other in enumerate(points):
            if other_index != index:
                basis *= (at - other) / (point - other)
        total = total + basis * values[index]
    return total
