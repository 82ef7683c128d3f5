import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import datasheet
from datasheet import RANGES, DatasheetError

PALETTE = ("#2e6b9e", "#3a9e5a", "#c0392b", "#8e6bb8", "#e08a2e")
STYLES = {"L": "-", "H": "--"}
MARKERS = {"L": "o", "H": "s"}
SIZE = (6, 4)  # inches at 100 dpi, 600 x 400 px
RAMP_TOP = 0.98  # of the transistor fire level, above which the closing gate draws the load current


def colours(run):
    if len(run.corners) > len(PALETTE):
        raise DatasheetError(f"{len(run.corners)} corners and {len(PALETTE)} colours")
    return dict(zip(run.corners, PALETTE))


def series(run, corner, key):
    """A list of numbers from model.json."""
    values = run.model.get(corner, key)
    if not isinstance(values, list) or not values or not all(
            isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise DatasheetError(f"model.json at {corner}: {key} is not a list of numbers")
    return values


def caption(runs, *parts):
    lines = []
    for tag, run in runs:
        lines.append(f"{tag}: {run['command']}, {run['date']}, commit {run['commit']}")
    return "\n".join([*parts, *lines])


def finish(figure, axes, title, text, path):
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=7)
    figure.text(0.01, 0.01, text, fontsize=5.5, va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.02 + 0.025 * (text.count("\n") + 1), 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def run_tags(run, runs):
    if run.model_apart:
        return [("S", runs["signoff"]), ("M", runs["model"])], "M"
    return [("S", runs["signoff"])], "S"


# FIRE LEVEL AGAINST TEMPERATURE
def fire_temperature(run, runs, path):
    colour = colours(run)
    tags, model_tag = run_tags(run, runs)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in run.corners:
        grid = series(run, corner, "temperature.temp_c")
        for name in RANGES:
            levels = series(run, corner, f"temperature.{name}.model_v")
            temps = series(run, corner, f"temperature.{name}.transistor_temp_c")
            points = series(run, corner, f"temperature.{name}.transistor_v")
            if len(levels) != len(grid) or len(points) != len(temps):
                raise DatasheetError(f"model.json at {corner}: the range {name} temperature sweep is incomplete")
            axes.plot(grid, levels, STYLES[name], color=colour[corner], linewidth=1,
                      label=f"{corner} ({run.model.get(corner, 'process')}), range {name}")
            axes.plot(temps, points, MARKERS[name], color=colour[corner], markersize=4, fillstyle="none")
    axes.set_xlabel("temperature (C)", fontsize=7)
    axes.set_ylabel("fire level (V)", fontsize=7)
    axes.legend(fontsize=5.5, ncol=2)
    finish(figure, axes, f"Fire level: model lines, transistor points (forced ramp, schematic), run {model_tag}",
           caption(tags[-1:], "Each corner's process over 0 to 70 C. The transistor points are the model bench's forced VIN "
                   f"ramp at 0.5 V/s, with {datasheet.listed(run.extracted_cells)} extracted."), path)


# RELEASE AT EVERY CORNER
def release(run, runs, path):
    colour = colours(run)
    tags, model_tag = run_tags(run, runs)
    figure, axes = plt.subplots(figsize=SIZE)
    limits = run.rows["release_l"]
    axes.axhspan(limits["min"], limits["max"], color="#eeeeee", label="specification")
    for offset, name in ((-0.12, "L"), (0.12, "H")):
        row = f"release_{name.lower()}"
        if row not in run.values:
            raise DatasheetError(f"{run.folder}/spec/values.csv has no row {row}")
        for index, corner in enumerate(run.corners):
            values = [value.value for value in run.values[row] if value.where == corner]
            if not values:
                raise DatasheetError(f"{run.folder}/spec/values.csv has no {row} value at {corner}")
            axes.plot([index + offset] * len(values), values, MARKERS[name], color=colour[corner], markersize=5,
                      label=f"range {name}, schematic (S)" if corner == run.corners[0] else None)
            axes.plot(index + offset, run.model.get(corner, f"release.{name}.pct_below_fire", numeric=True), "x", color="black",
                      markersize=6, label=f"model ({model_tag})" if corner == run.corners[0] and name == "L" else None)
    axes.set_xticks(range(len(run.corners)), run.corners)
    axes.set_xlim(-0.6, len(run.corners) - 0.4)
    axes.set_ylabel("release below fire (%)", fontsize=7)
    axes.legend(fontsize=6)
    finish(figure, axes, f"Release level below fire: cycle testbench (schematic, S) and model ({model_tag})",
           caption(tags, "Every release of the cycle testbench, L left and H right of each corner."), path)


# CURRENT AGAINST VIN
def idle(run, runs, path):
    colour = colours(run)
    tags, model_tag = run_tags(run, runs)
    points = datasheet.idle_points(run)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in run.corners:
        for name in RANGES:
            vins = series(run, corner, f"ramp_current.{name}.vin_v")
            currents = series(run, corner, f"ramp_current.{name}.current_pa")
            if len(vins) != len(currents):
                raise DatasheetError(f"model.json at {corner}: the range {name} ramp has {len(vins)} VIN and {len(currents)} current points")
            top = RAMP_TOP * run.model.get(corner, f"fire.{name}.transistor_v", numeric=True)
            pairs = []
            for vin, current in zip(vins, currents):
                if vin > top:
                    break
                pairs.append((vin, current))
            if len(pairs) < 10:
                raise DatasheetError(f"model.json at {corner}: the range {name} ramp has {len(pairs)} points below {top:.3g} V")
            axes.plot(*zip(*pairs), STYLES[name], color=colour[corner], linewidth=1, label=f"{corner}, range {name}")
        for name in RANGES:
            for where, vin, current in points[name]:
                if where == corner:
                    axes.plot(vin, current, MARKERS[name], color=colour[corner], markersize=5)
    axes.set_yscale("log")
    axes.set_xlabel("VIN (V)", fontsize=7)
    axes.set_ylabel("current from VIN (pA)", fontsize=7)
    axes.legend(fontsize=5.5, ncol=2)
    finish(figure, axes, f"Current from VIN: forced ramp (lines, {model_tag}), idle at 90% of fire (points, S), schematic",
           caption(tags, "The ramp runs at 0.5 V/s to 98% of its fire level, so its current includes the charging of "
                   "the circuit's own capacitance.", f"Both runs have {datasheet.listed(run.extracted_cells)} extracted and "
                   f"{datasheet.listed(run.schematic_cells)} from their schematics."), path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("run", nargs="?", default=str(datasheet.RUN), help="sign-off run folder")
    parser.add_argument("--model", help="signoff sim run folder of the model bench, when it is not the sign-off's")
    parser.add_argument("--output", default=str(datasheet.ROOT / "doc"), help="folder of the PNG files")
    options = parser.parse_args(argv)
    try:
        run, runs = datasheet.open_runs(options.run, options.model)
        folder = Path(options.output)
        for name, plot in zip(datasheet.PLOTS, (fire_temperature, release, idle)):
            plot(run, runs, folder / name)
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
