# S-curve fit

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import spice

SQRT2 = math.sqrt(2.0)
NUMERIC = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ScurveError(ValueError):
    pass


def hit_probability(charge, mu, sigma):
    """Share of crossings with a hit at a given injected charge."""
    charge = np.asarray(charge, dtype=float)
    return 0.5 * (1.0 + np.vectorize(math.erf)((charge - mu) / (SQRT2 * sigma)))


def decoded_lines(path):
    """Lines of a text file, failing on the first that is not UTF-8."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ScurveError(f"{path}: {(error.strerror or str(error)).lower()}") from None
    for number, line in enumerate(data.splitlines(keepends=True), start=1):
        try:
            yield line.decode("utf-8-sig" if number == 1 else "utf-8")
        except UnicodeDecodeError as error:
            raise ScurveError(f"{path}, line {number}: byte 0x{line[error.start]:02x} is not UTF-8") from None


def read_scurve(path):
    """Charge, hits and trials from a CSV file with a header row. Lines that
    begin with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise ScurveError(f"{path}: no such S-curve file")
    charge, hits, trials, lines = [], [], [], []
    header = None
    for number, row in enumerate(csv.reader(decoded_lines(path)), start=1):
        if not row or not "".join(row).strip() or row[0].lstrip().startswith("#"):
            continue
        if len(row) != 3:
            raise ScurveError(f"{path}, line {number}: {len(row)} columns where 3 (charge, hits, trials) were expected")
        if header is None:
            if NUMERIC.match(row[0].strip()):
                raise ScurveError(f"{path}, line {number}: a header row (charge, hits, trials) must come first")
            header = row
            continue
        point_charge, point_hits, point_trials = spice.numbers(row, f"{path}, line {number}", ScurveError)
        if point_trials <= 0 or point_hits < 0:
            raise ScurveError(f"{path}, line {number}: trials must be positive and hits not negative")
        if point_hits > point_trials:
            raise ScurveError(f"{path}, line {number}: {row[1].strip()} hits in {row[2].strip()} trials")
        charge.append(point_charge)
        hits.append(point_hits)
        trials.append(point_trials)
        lines.append(number)
    if header is None:
        raise ScurveError(f"{path}: no header row")
    if len(charge) < 3:
        raise ScurveError(f"{path}, line {lines[-1] if lines else 1}: {len(charge)} points, at least 3 are needed")
    return np.array(charge), np.array(hits), np.array(trials), lines


def fit_scurve(charge, hits, trials, source="S-curve", lines=None):
    """mu and sigma of 0.5 (1 + erf((Q - mu) / (sqrt(2) sigma))) by binomial
    maximum likelihood, solved as a probit regression by iterated weighted least
    squares."""
    charge = np.asarray(charge, dtype=float)
    hits = np.asarray(hits, dtype=float)
    trials = np.asarray(trials, dtype=float)
    if lines is None:
        lines = list(range(1, len(charge) + 1))
    if len(charge) < 3:
        raise ScurveError(f"{source}: {len(charge)} points, at least 3 are needed")

    # order by charge
    order = np.argsort(charge, kind="stable")
    charge, hits, trials = charge[order], hits[order], trials[order]
    lines = [lines[index] for index in order]
    fraction = hits / trials

    # check the curve's direction and its 50 % crossing
    if fraction.max() < 0.5 or fraction.min() > 0.5:
        extreme = int(np.argmax(fraction)) if fraction.max() < 0.5 else int(np.argmin(fraction))
        raise ScurveError(f"{source}, line {lines[extreme]}: the hit fraction never crosses 50 % "
                          f"(it stays between {fraction.min():.3g} and {fraction.max():.3g})")
    if fraction[-1] < fraction[0]:
        raise ScurveError(f"{source}, line {lines[-1]}: the hit fraction falls from {fraction[0]:.3g} "
                          f"(line {lines[0]}) to {fraction[-1]:.3g} as the charge rises")
    if charge[-1] == charge[0]:
        raise ScurveError(f"{source}, line {lines[0]}: every point has the same charge")

    # start from the 50 % crossing and the charge span
    above = int(np.argmax(fraction >= 0.5))
    if above == 0:
        mu = charge[0]
    else:
        low, high = fraction[above - 1], fraction[above]
        mu = charge[above - 1] + (0.5 - low) / (high - low) * (charge[above] - charge[above - 1])
    sigma = (charge[-1] - charge[0]) / 4
    intercept, slope = -mu / sigma, 1 / sigma

    # iterate the weighted least squares
    tiny = 1e-12
    for _ in range(200):
        eta = intercept + slope * charge
        probability = np.clip(0.5 * (1 + np.vectorize(math.erf)(eta / SQRT2)), tiny, 1 - tiny)
        density = np.exp(-0.5 * eta ** 2) / math.sqrt(2 * math.pi)
        usable = density > 1e-200
        weight = np.where(usable, trials * density ** 2 / (probability * (1 - probability)), 0.0)
        working = np.where(usable, eta + (fraction - probability) / np.where(usable, density, 1.0), 0.0)
        matrix = np.array([[weight.sum(), (weight * charge).sum()],
                           [(weight * charge).sum(), (weight * charge ** 2).sum()]])
        vector = np.array([(weight * working).sum(), (weight * charge * working).sum()])
        if abs(np.linalg.det(matrix)) <= 1e-300:
            raise ScurveError(f"{source}: the fit has too few points off 0 % and 100 % to set a width")
        new_intercept, new_slope = np.linalg.solve(matrix, vector)
        done = abs(new_slope - slope) <= 1e-12 * abs(slope) and abs(new_intercept - intercept) <= 1e-12 * max(1.0, abs(intercept))
        intercept, slope = new_intercept, new_slope
        if done:
            break
    else:
        raise ScurveError(f"{source}: the fit did not converge")

    if slope <= 0:
        raise ScurveError(f"{source}, line {lines[-1]}: the fitted S-curve falls as the charge rises")
    return -intercept / slope, 1 / slope


def fit_file(path):
    """mu and sigma of the S-curve in a CSV file."""
    charge, hits, trials, lines = read_scurve(path)
    return fit_scurve(charge, hits, trials, source=str(path), lines=lines)


def model_points(mu, sigma, trials=1000, span=4.0, count=17):
    """Expected hits of the model's S-curve at evenly spaced charges."""
    charge = np.linspace(mu - span * sigma, mu + span * sigma, count)
    return charge, trials * hit_probability(charge, mu, sigma), np.full(count, float(trials))


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.scurve",
        description="Fit a measured S-curve (CSV with a header row: charge in e, hits, trials) and print "
                    "its 50 %% point and its width, the Gaussian sigma of the threshold noise, in electrons.")
    parser.add_argument("file", help="S-curve file")
    path = Path(parser.parse_args(arguments).file)

    # read and fit the file
    try:
        charge, hits, trials, lines = read_scurve(path)
        print(f"scurve: {path}, {len(charge)} points from {charge.min():g} to {charge.max():g} e", flush=True)
        q50, width = fit_scurve(charge, hits, trials, source=str(path), lines=lines)
    except ScurveError as error:
        print(f"scurve: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"q50_e = {q50:.6g}")
    print(f"width_e = {width:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
