#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py : population and model figures of the datasheet
# ==============================================================================

import csv
import json
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mikap_model

CORNERS = ["tt", "slow_cold", "fast_hot"]


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Population histogram
# ------------------------------------------------------------------------------

def population_values(values_csv):
    values = []
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "population_vpgm":
                values.append(float(record["value"]))
    if not values:
        raise PlotError(f"no population_vpgm values in {values_csv}")
    return values


def plot_population(values, png, run):
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.hist(values, bins=20, color="tab:blue", edgecolor="white")
    axes.axvline(6.8, color="tab:red", linestyle="--", label="6.8 V limit")
    axes.set_xlabel("lowest vpgm after ready at 100 uA (V)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} samples, 3.0 V, ss, -10 C (model), {run}", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def model_run(folder):
    """Parameters, fit points and chain points of one model bench run."""
    parameters = folder / "model" / "parameters.json"
    log = folder / "command.log"
    if not parameters.is_file() or not log.is_file():
        raise PlotError(f"no model bench run in {folder}")
    data = json.loads(parameters.read_text())
    params = mikap_model.Parameters(**data)

    fit_points = []
    for deck in sorted((folder / "model" / "pump").glob("pump_point*.sp")):
        text = deck.read_text()
        held = re.search(r"^vhold\s+\S+\s+\S+\s+([-+0-9.eE]+)", text, re.MULTILINE)
        clock = re.search(r"^vclk_a\s.*pulse\(([^)]*)\)", text, re.MULTILINE)
        printed = dict(FIGURE.findall(deck.with_suffix(".log").read_text()))
        if not held or not clock or "current_a" not in printed:
            raise PlotError(f"unreadable fit point {deck}")
        frequency = 1 / float(clock.group(1).split()[-1])
        fit_points.append((float(printed["current_a"]), float(held.group(1)), frequency))

    printed = dict(FIGURE.findall(log.read_text()))
    chain = []
    for name, value in printed.items():
        match = re.match(r"code(\d+)_transistor_v$", name)
        if match:
            chain.append((int(match.group(1)), float(value)))
    if not fit_points or not chain:
        raise PlotError(f"model bench run in {folder} has no fit or chain points")
    return params, fit_points, sorted(chain)


def plot_model(runs, png, run):
    figure, axes = plt.subplots(2, len(runs), figsize=(9.0, 5.2), dpi=100, squeeze=False)
    for column, (corner, (params, fit_points, chain)) in enumerate(runs.items()):
        codes = list(range(16))
        top = axes[0][column]
        top.plot(codes, [mikap_model.unregulated_vpgm(params, code, 100e-6) for code in codes],
                 color="tab:blue", label="model, 100 uA")
        top.plot([code for code, _ in chain], [value for _, value in chain], "o",
                 color="tab:red", label="transistors (held out)")
        top.set_title(corner, fontsize=9)
        top.set_xlabel("code")
        top.set_ylabel("unregulated vpgm (V)")

        bottom = axes[1][column]
        loads = [index * 10e-6 for index in range(26)]
        for frequency in sorted({round(point[2], -3) for point in fit_points}):
            bottom.plot([load * 1e6 for load in loads],
                        [mikap_model.pump_vpgm(params, frequency, load) for load in loads],
                        label=f"model, {frequency / 1e6:.0f} MHz")
        bottom.plot([point[0] * 1e6 for point in fit_points], [point[1] for point in fit_points],
                    "s", color="black", label="transistors (fit points)")
        bottom.set_xlabel("load (uA)")
        bottom.set_ylabel("vpgm (V)")
        bottom.set_ylim(bottom=0)
        bottom.legend(fontsize=6)
        if column == 0:
            top.legend(fontsize=7)
    figure.suptitle(f"Model bench, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 3:
        raise PlotError("usage: datasheet_plots.py SIGNOFF_FOLDER DOC_FOLDER RUN_NAME")
    signoff, doc, run = Path(arguments[0]), Path(arguments[1]), arguments[2]
    plot_population(population_values(signoff / "spec" / "values.csv"),
                    doc / "population_vpgm.png", run)
    runs = {corner: model_run(signoff / "spec" / "model" / corner) for corner in CORNERS}
    plot_model(runs, doc / "model_vs_transistors.png", run)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")
