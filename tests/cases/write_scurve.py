# S-curve test cases

import math
from pathlib import Path

MU = 600.0
SIGMA = 110.0
TRIALS = 1_000_000
CASES = Path(__file__).parent

# write the expected hits of every point, rounded to whole hits
lines = [f"# Written by write_scurve.py: mu {MU:g} e, sigma {SIGMA:g} e, {TRIALS} trials a point",
         "charge_e,hits,trials"]
for charge in range(300, 901, 50):
    probability = 0.5 * (1 + math.erf((charge - MU) / (math.sqrt(2) * SIGMA)))
    lines.append(f"{charge},{round(probability * TRIALS)},{TRIALS}")
(CASES / "scurve_600_110.csv").write_text("\n".join(lines) + "\n")

# write a file saved in Latin-1, whose degree sign on line 2 is not UTF-8
latin = ["# Written by write_scurve.py: a Latin-1 comment on line 2",
         "# taken at 27 \u00b0C",
         "charge_e,hits,trials",
         "300,2,1000",
         "500,200,1000",
         "700,800,1000",
         "900,998,1000"]
(CASES / "scurve_not_utf8.csv").write_bytes(("\n".join(latin) + "\n").encode("latin-1"))
