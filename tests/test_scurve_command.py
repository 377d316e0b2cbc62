# S-curve command line tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def fit(path):
    print(f"fitting {path.name} from the command line")
    return subprocess.run([sys.executable, "-m", "model.scurve", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_known_answer():
    result = fit(CASES / "scurve_600_110.csv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["q50_e"] == pytest.approx(600.0, abs=1.0)
    assert values["width_e"] == pytest.approx(110.0, abs=1.0)


def test_shifted_and_narrowed_curve(tmp_path):
    # Halve every charge: the 50 % point and the width must both halve.
    rows = (CASES / "scurve_600_110.csv").read_text().splitlines()
    halved = [row if not row[0].isdigit() else f"{float(row.split(',')[0]) / 2:g},{row.split(',', 1)[1]}"
              for row in rows]
    path = tmp_path / "halved.csv"
    path.write_text("\n".join(halved) + "\n")
    result = fit(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["q50_e"] == pytest.approx(300.0, abs=0.5)
    assert values["width_e"] == pytest.approx(55.0, abs=0.5)


@pytest.mark.parametrize("name, words", [
    ("scurve_not_numeric.csv", "line 5: a field is not a number"),
    ("scurve_not_utf8.csv", "line 2: byte 0xb0 is not UTF-8"),
    ("scurve_falling.csv", "line 6: the hit fraction falls"),
])
def test_bad_file_fails(name, words):
    result = fit(CASES / name)
    assert result.returncode != 0
    assert f"{name}, {words}" in result.stderr
    assert "q50_e" not in result.stdout


def test_missing_file_fails():
    result = fit(CASES / "no_such_scurve.csv")
    assert result.returncode != 0
    assert "no_such_scurve.csv: no such S-curve file" in result.stderr
