# Characterisation sweeps

import argparse
import concurrent.futures
import csv
import glob
import os
import re
import subprocess
import sys

CONFIG = "characterise/pixel.toml"
OUT = "build/characterise"
RESULTS = "doc/characterisation.csv"
STAMP = os.path.join(OUT, "swept")
WORKERS = 2
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

CORNERS = ["tt", "ss_cold", "ff_hot"]
DETECTOR_FF = [0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100]
TEMPERATURES = [-30, 0, 27, 60]
SUPPLIES = [1.08, 1.2, 1.32]
THRESHOLD_VTH = ["0.015", "0.02", "0.025"]

# Hold vth at the hits bench's 600 e point at tt while the supply moves, as a
# matrix on one global vth sees a supply drop.
HITS_VTH = "0.0213"


def points():
    """Every run of the sweeps: (sweep, bench, corner, settings, figure)."""
    runs = []
    for corner in CORNERS:
        for cd in DETECTOR_FF:
            runs.append(("enc_cd", "noise", corner, {"cd": f"{cd}f"}, "enc_e"))
    for temp in TEMPERATURES:
        runs.append(("threshold_temp", "threshold", "tt", {"temp": str(temp)}, "threshold_e"))
    for supply in SUPPLIES:
        runs.append(("threshold_supply", "threshold", "tt",
                     {"vdd": str(supply), "vddd": str(supply)}, "threshold_e"))
    for corner in ("tt", "ss_cold"):
        for cd in (0, 50, 100):
            runs.append(("threshold_cd", "threshold", corner, {"cd": f"{cd}f"}, "threshold_e"))
        for cd in (0, 100):
            runs.append(("hits_cd", "hits", corner, {"cd": f"{cd}f"}, "errors"))
    for corner in CORNERS:
        for vth in THRESHOLD_VTH:
            runs.append(("threshold_vth", "threshold", corner, {"vth": vth}, "threshold_e"))
    for supply in SUPPLIES:
        runs.append(("hits_supply", "hits_vth", "tt",
                     {"vdd": str(supply), "vddd": str(supply), "vth": HITS_VTH}, "errors"))
    runs.append(("transient", "transient", "tt", {}, "reported"))
    for corner in CORNERS:
        runs.append(("model", "model", corner, {}, "occupancy_600"))
    return runs


def folder(sweep, corner, settings):
    name = "_".join([sweep, corner] + [f"{key}{value}" for key, value in settings.items()])
    return os.path.join(OUT, name)


def figures(log):
    """Read the figures that a deck printed as name = number, and its notes."""
    found = {}
    notes = []
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
            elif line.startswith("note:"):
                notes.append(line[len("note:"):].strip())
    return found, notes


def run(point):
    sweep, bench, corner, settings, figure = point
    out = folder(sweep, corner, settings)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "1", "--samples", "0"]
    for key, value in settings.items():
        command += ["--at", f"{key}={value}"]
    result = subprocess.run(command, capture_output=True, text=True)
    # Take the deck's or the command's own log. The exit code alone can't
    # judge a run, because sign-off also exits 1 for a row that this corner
    # leaves unmeasured (the model's agreement away from tt).
    logs = []
    for name in ("run.log", "command.log"):
        logs += glob.glob(os.path.join(out, "spec", bench, "*", name))
    if len(logs) != 1:
        return point, None, f"failed: signoff sim exit {result.returncode}, {len(logs)} logs"
    values, notes = figures(logs[0])
    if figure not in values:
        return point, None, f"failed: signoff sim exit {result.returncode}, no {figure} in {logs[0]}"

    # A bench notes a search that ran into its bracket, and its figure is then a stand-in.
    if notes:
        return point, None, "failed: " + "; ".join(notes)
    return point, values[figure], "ok"


def label(point):
    sweep, _, corner, settings, _ = point
    return " ".join([sweep, corner] + [f"{key}={value}" for key, value in settings.items()])


def row(point, value, status):
    sweep, bench, corner, settings, figure = point
    setting = " ".join(f"{key}={value}" for key, value in settings.items())
    return [sweep, bench, corner, setting, figure, "" if value is None else f"{value:.6g}", status]


def vth_fit(rows, corner):
    """Slope (e/mV) and offset (e at a vth of zero) of the threshold against
    vth at one corner, by least squares over the points that ran."""
    points = [(float(item[3].split("=")[1]) * 1e3, float(item[5])) for item in rows
              if item[0] == "threshold_vth" and item[2] == corner and item[6] == "ok"]
    if len(points) < 2:
        status = f"failed: {len(points)} of the threshold_vth points ran, at least 2 are needed"
        return [["threshold_vth_fit", "threshold", corner, "", name, "", status]
                for name in ("slope_e_per_mv", "offset_e")]
    count = len(points)
    mean_vth = sum(vth for vth, _ in points) / count
    mean_threshold = sum(threshold for _, threshold in points) / count
    slope = (sum((vth - mean_vth) * (threshold - mean_threshold) for vth, threshold in points)
             / sum((vth - mean_vth) ** 2 for vth, _ in points))
    offset = mean_threshold - slope * mean_vth
    setting = f"points={count}"
    return [["threshold_vth_fit", "threshold", corner, setting, "slope_e_per_mv", f"{slope:.6g}", "ok"],
            ["threshold_vth_fit", "threshold", corner, setting, "offset_e", f"{offset:.6g}", "ok"]]


def recorded():
    """Rows of the results file, keyed by sweep, corner and setting."""
    if not os.path.exists(RESULTS):
        return {}
    with open(RESULTS) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return {(item["sweep"], item["corner"], item["setting"]): list(item.values())
            for item in csv.DictReader(lines)}


def main():
    parser = argparse.ArgumentParser(description="Run the characterisation sweeps into " + RESULTS)
    parser.add_argument("--only", action="append", metavar="PATTERN",
                        help="run only the points whose 'sweep corner setting' matches this regular "
                             "expression, and keep the other points of the results file")
    arguments = parser.parse_args()
    runs = points()
    if arguments.only:
        runs = [point for point in runs if any(re.search(pattern, label(point)) for pattern in arguments.only)]
        if not runs:
            print(f"characterise: no point matches {arguments.only}", file=sys.stderr)
            return 1
    results = {}
    failures = 0

    # run the points two at a time
    print(f"characterise: {len(runs)} points", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for point, value, status in pool.map(run, runs):
            print(f"characterise: {label(point)} {point[4]} = {value} ({status})", flush=True)
            failures += status != "ok"
            item = row(point, value, status)
            results[tuple(item[0:1] + item[2:4])] = item

    # keep the points of the file that this run left out
    if arguments.only:
        results = {**recorded(), **results}

    # order the rows as the sweeps, with each corner's vth fit after its points
    rows = []
    for point in points():
        item = row(point, None, "")
        key = tuple(item[0:1] + item[2:4])
        if key in results:
            rows.append(results[key])
        last_vth = point[0] == "threshold_vth" and point[3]["vth"] == THRESHOLD_VTH[-1]
        if last_vth and any(item[0] == "threshold_vth" and item[2] == point[2] for item in rows):
            fit = vth_fit(rows, point[2])
            for item in fit:
                print(f"characterise: threshold_vth_fit {point[2]} {item[4]} = {item[5] or None} ({item[6]})",
                      flush=True)
            failures += sum(item[6] != "ok" for item in fit)
            rows += fit

    # record every point, failures too
    with open(RESULTS, "w", newline="") as handle:
        handle.write(f"# Generated by characterise/run.py from {CONFIG}; do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(["sweep", "bench", "corner", "setting", "figure", "value", "status"])
        writer.writerows(rows)
    print(f"characterise: wrote {RESULTS}, {len(rows)} rows, {failures} failed in this run", flush=True)

    # mark the whole set of runs as made, for make plots
    if not arguments.only:
        os.makedirs(OUT, exist_ok=True)
        with open(STAMP, "w") as handle:
            handle.write(f"{len(rows)} rows, {failures} failed\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
