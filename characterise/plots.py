# Datasheet curves

import csv
import glob
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RESULTS = "doc/characterisation.csv"
OUT = "build/characterise"
DOC = "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SOURCE = "make characterise"


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def read_results():
    """Rows of the recorded sweeps, keyed by sweep."""
    if not os.path.exists(RESULTS):
        fail(f"no {RESULTS}; run make characterise first")
    rows = {}
    with open(RESULTS) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["status"] != "ok":
            print(f"plots: leaving out {row['sweep']} {row['corner']} {row['setting']}: {row['status']}")
            continue
        rows.setdefault(row["sweep"], []).append(row)
    return rows


def setting(row, key):
    for item in row["setting"].split():
        name, value = item.split("=")
        if name == key:
            return value
    fail(f"no {key} in the setting of {row}")


def model_run(corner):
    paths = glob.glob(os.path.join(OUT, f"model_{corner}", "spec", "model", "*", "model.json"))
    if len(paths) != 1:
        fail(f"expected one model.json for {corner}, found {len(paths)}")
    with open(paths[0]) as handle:
        return json.load(handle)


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def finish(figure, axes, xlabel, ylabel, title, name, **legend):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(**legend)
    save(figure, name)


def plot_scurves():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        run = model_run(corner)
        curve = run["scurve"]
        axes.plot(curve["charge_e"], curve["probability"], color=COLOURS[corner],
                  label=f"{corner}, sigma {run['sigma_decision_e']:.0f} e, vth {run['vth_mv']:.1f} mV")
    tt = model_run("tt")
    axes.axvline(tt["switching_e"], color="black", linestyle=":",
                 label=f"transistor switching charge at tt, {tt['switching_e']:.0f} e")
    finish(figure, axes, "injected charge (e)", "hit probability per crossing",
           "S-curves at the 600 e setting (model, extracted blocks)", "scurve.png", fontsize=7, loc="lower right")


def plot_enc(rows):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        points = sorted((float(setting(row, "cd").rstrip("f")), float(row["value"]))
                        for row in rows["enc_cd"] if row["corner"] == corner)
        axes.plot([cd for cd, _ in points], [enc for _, enc in points], "o", color=COLOURS[corner],
                  markersize=4, label=f"{corner}, .noise on extracted blocks")
        model = model_run(corner)["enc"]
        axes.plot(model["cd_ff"], model["enc_e"], "-", color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, model fit")
    axes.axhline(120, color="black", linestyle="--", linewidth=1, label="limit at 50 fF")
    finish(figure, axes, "detector capacitance Cd (fF)", "ENC (e rms)", "ENC, 1 MHz to 1 GHz at the follower output",
           "enc_cd.png", fontsize=6, ncol=2, loc="lower right")


def plot_threshold(rows):
    figure, (by_temp, by_supply) = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    points = sorted((float(setting(row, "temp")), float(row["value"])) for row in rows["threshold_temp"])
    by_temp.plot([t for t, _ in points], [q for _, q in points], "o-")
    by_temp.set_xlabel("temperature (C), 1.2 V")
    by_temp.set_ylabel("switching charge (e)")
    points = sorted((float(setting(row, "vdd")), float(row["value"])) for row in rows["threshold_supply"])
    by_supply.plot([v for v, _ in points], [q for _, q in points], "o-")
    by_supply.set_xlabel("vdda = vddd (V), 27 C")
    for axes in (by_temp, by_supply):
        axes.grid(alpha=0.3)
    figure.suptitle("Threshold at vth = 25 mV, typical devices (extracted channel)", fontsize=10)
    save(figure, "threshold_temp_supply.png")


def plot_threshold_vth(rows):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    fits = {(row["corner"], row["figure"]): float(row["value"]) for row in rows.get("threshold_vth_fit", [])}
    for corner in CORNERS:
        points = sorted((float(setting(row, "vth")) * 1e3, float(row["value"]))
                        for row in rows.get("threshold_vth", []) if row["corner"] == corner)
        if not points:
            print(f"plots: no threshold_vth points at {corner}")
            continue
        if (corner, "slope_e_per_mv") in fits:
            slope, offset = fits[(corner, "slope_e_per_mv")], fits[(corner, "offset_e")]
            label = f"{corner}, {slope:.1f} e/mV, {offset:.0f} e at 0 mV"
            span = [0.0, max(vth for vth, _ in points)]
            axes.plot(span, [offset + slope * vth for vth in span], "-", color=COLOURS[corner], linewidth=1)
        else:
            label = f"{corner}, no fit"
        axes.plot([vth for vth, _ in points], [q for _, q in points], "o", color=COLOURS[corner],
                  markersize=4, label=label)
    axes.axhline(600, color="black", linestyle=":", linewidth=1, label="600 e")
    finish(figure, axes, "vth (mV)", "switching charge (e)",
           "Threshold against vth, Cd 50 fF (extracted channel, threshold bench)", "threshold_vth.png",
           fontsize=7, loc="upper left")


def plot_transient():
    paths = glob.glob(os.path.join(OUT, "transient_tt", "spec", "transient", "*", "hit_transient.txt"))
    if len(paths) != 1:
        fail(f"expected one hit_transient.txt, found {len(paths)}")
    columns = []
    with open(paths[0]) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                columns.append([float(field) for field in fields])
    if not columns or len(columns[0]) != 12:
        fail(f"{paths[0]} does not hold six time and value pairs")
    time = [row[0] * 1e9 for row in columns]
    names = ["clk", "CSA out", "follower out", "comparator stage 2", "decision", "hit"]
    figure, axes = plt.subplots(len(names), 1, figsize=(6, 6), sharex=True)
    for index, name in enumerate(names):
        axes[index].plot(time, [row[2 * index + 1] for row in columns], linewidth=1)
        axes[index].set_ylabel(name, fontsize=7)
        axes[index].tick_params(labelsize=7)
        axes[index].grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns), 1 ke hit at 64 ns, 600 e threshold")
    figure.suptitle("One hit on the pixel at tt (extracted channel)", fontsize=10)
    save(figure, "hit_transient.png")


def main():
    rows = read_results()
    plot_scurves()
    plot_enc(rows)
    plot_threshold(rows)
    plot_threshold_vth(rows)
    plot_transient()
    return 0


if __name__ == "__main__":
    sys.exit(main())
