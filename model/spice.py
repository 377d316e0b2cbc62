# ngspice runs

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
FAILURE = re.compile(r"^\s*(error\b|.*simulation interrupted|.*timestep too small|.*no such vector)", re.IGNORECASE)
RESULT = re.compile(r"^result (\w+) = (\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def render(name, **fields):
    """Fill the @FIELD@ marks of a deck in model/decks."""
    text = (DECKS / f"{name}.spice").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"deck {name} has unfilled fields {sorted(set(left))}")
    return text


def run(deck, name, directory):
    """Run one deck by ngspice -b in directory and return its result lines."""
    directory = Path(directory)
    path = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=directory,
                                stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    lines = log.read_text(errors="replace").splitlines()
    failed = [line for line in lines if FAILURE.match(line)]
    if status != 0 or failed:
        detail = failed[0].strip() if failed else f"exit status {status}"
        raise SimulationError(f"{log}: {detail}")

    results = {}
    for line in lines:
        match = RESULT.match(line)
        if match:
            try:
                results[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{log}: unreadable result '{line.strip()}'") from None
    return results


def expect(results, names, where):
    """Return the named results, failing on any that a deck did not print."""
    missing = [name for name in names if name not in results]
    if missing:
        raise SimulationError(f"{where}: no result for {', '.join(missing)}")
    return [results[name] for name in names]


def numbers(fields, where, error):
    """Finite floats from the text fields of one line, or error naming where."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise error(f"{where}: a field is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise error(f"{where}: a field is not finite")
    return values


def read_table(path, columns):
    """Read a wrdata table of exactly the given column count."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SimulationError(f"{path}, line {number}: {len(fields)} columns where {columns} were expected")
        rows.append(numbers(fields, f"{path}, line {number}", SimulationError))
    if not rows:
        raise SimulationError(f"{path}: no data")
    return np.array(rows)
