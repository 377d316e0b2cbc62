# S-curve test case

import math
from pathlib import Path

MU = 600.0
SIGMA = 110.0
TRIALS = 1_000_000

# write the expected hits of every point, rounded to whole hits
lines = [f"# Written by write_scurve.py: mu {MU:g} e, sigma {SIGMA:g} e, {TRIALS} trials a point",
         "charge_e,hits,trials"]
for charge in range(300, 901, 50):
    probability = 0.5 * (1 + math.erf((charge - MU) / (math.sqrt(2) * SIGMA)))
    lines.append(f"{charge},{round(probability * TRIALS)},{TRIALS}")
Path(__file__).with_name("scurve_600_110.csv").write_text("\n".join(lines) + "\n")
