#!/usr/bin/env python3
"""Plots of the datasheet, from the recorded runs in doc/runs and the last signoff run in build/signoff."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = Path("doc/runs")
SIGNOFF = Path("build/signoff/nittank/spec")
PLOTS = Path("doc/plots")
CORNER_TEMPERATURE = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_cold": -40, "ff_hot": 125}


class PlotError(RuntimeError):
    pass


def require(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing: run the make target or signoff run that writes it")
    return path


def read(path):
    return require(path).read_text()


def model_sweep():
    """{corner: {band: [(vtune, f_ghz)]}} from the model-sweep record."""
    table, corner = {}, None
    for line in read(RUNS / "model_sweep.txt").splitlines():
        heading = re.match(r"## model_sweep at (\S+)", line)
        if heading:
            corner = heading[1]
            table[corner] = {}
        found = re.search(r"sweep: band=(\d+) vtune=(\S+) f_ghz=(\S+)", line)
        if found and corner:
            table[corner].setdefault(int(found[1]), []).append((float(found[2]), float(found[3])))
    if "tt" not in table or len(table["tt"]) != 16:
        raise PlotError("doc/runs/model_sweep.txt holds no sweep of all 16 band codes at tt")
    return table


def tuning(path):
    table = model_sweep()
    figure, axes = plt.subplots(figsize=(6, 4))
    for band, points in sorted(table["tt"].items()):
        tune, frequency = np.array(points).T
        axes.plot(tune, frequency, color=plt.cm.viridis(band / 15), linewidth=1)
    for corner, style in (("ss_cold", "--"), ("ff_hot", ":")):
        for band in (0, 15):
            if band in table.get(corner, {}):
                tune, frequency = np.array(table[corner][band]).T
                axes.plot(tune, frequency, "k" + style, linewidth=0.8, label=f"{corner}, band {band}")
    axes.axhline(2.4, color="grey", linewidth=0.5)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Band codes 0 (top) to 15 at tt; model, make model-sweep", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def trim_points(text):
    """(temperature, swing) of each trim run printed by signoff sim."""
    points = []
    for line in text.splitlines():
        found = re.search(r"trim tt temp=(\S+): (.*)", line)
        if found:
            figures = dict(re.findall(r"(\w+)=([-\d.e+]+)", found[2]))
            points.append((float(found[1]), float(figures["swing_pk_v"])))
    return points


def signoff_values(row):
    with open(require(SIGNOFF / "values.csv")) as handle:
        return {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row}


def swing_temperature(path):
    points = trim_points(read(RUNS / "trim_temperature.txt"))
    if len(points) < 3:
        raise PlotError("doc/runs/trim_temperature.txt holds fewer than three trimmed runs")
    corners = signoff_values("swing")
    figure, axes = plt.subplots(figsize=(6, 4))
    temperature, swing = np.array(sorted(points)).T
    axes.plot(temperature, swing, "o-", label="tt, make trim-temperature")
    for process, supply, marker in (("ss", 1.62, "v"), ("ff", 1.98, "^")):
        found = [(CORNER_TEMPERATURE[corner], corners[corner]) for corner in (f"{process}_cold", f"{process}_hot") if corner in corners]
        if found:
            temperature, swing = np.array(found).T
            axes.plot(temperature, swing, marker, color="k", label=f"{process} at {supply} V, signoff run")
    axes.axhspan(0.6, 1.0, color="green", alpha=0.08)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output swing (V peak, differential)")
    axes.set_title("Swing with the codes trimmed at 27 C, 1.8 V", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def startup(path):
    folder = SIGNOFF / "startup" / "ss_cold"
    data = np.loadtxt(require(folder / "startup.txt"), ndmin=2)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", read(folder / "command.log")))
    time, output = data[:, 0] * 1e9, data[:, 1]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    shown = time <= 40
    axes.plot(time[shown], output[shown], linewidth=0.6)
    axes.axvline(1.0, color="grey", linewidth=0.6)
    axes.axvline(1.0 + float(figures["t90_ns"]), color="k", linestyle="--", linewidth=0.6)
    axes.set_xlabel("time (ns); en rises at 1 ns")
    axes.set_ylabel("outp - outn (V)")
    axes.set_title(f"Start-up at ss_cold, band 15, amplitude 0; t90 {float(figures['t90_ns']):.1f} ns", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def record_lines(name, pattern):
    """{corner: [match]} of a record's lines, under its '## BENCH at CORNER' headings."""
    table, corner = {}, None
    for line in read(RUNS / f"{name}.txt").splitlines():
        heading = re.match(r"## \S+ at (\S+)", line)
        if heading:
            corner = heading[1]
        found = re.search(pattern, line)
        if found and corner:
            table.setdefault(corner, []).append(found)
    return table


def corner_curves(axes, table, columns, xlabel, ylabel, title):
    """One line a corner through the (x, y) groups of each record line's match."""
    for corner, found in sorted(table.items()):
        points = sorted((float(match[columns[0]]), float(match[columns[1]])) for match in found)
        axes.plot(*np.array(points).T, "o-", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)


def quadrature(path):
    errors = record_lines("lo_bands", r"lo_band: code=(\d+) f_in_ghz=(\S+) ratio=\S+ phase_error_deg=(\S+)")
    swings = record_lines("lo_sensitivity", r"sensitivity: f_in_ghz=(\S+) least_clock_swing_pk_v=(\S+)")
    if "tt" not in errors or "tt" not in swings:
        raise PlotError("doc/runs/lo_bands.txt or lo_sensitivity.txt holds no run at tt")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.5))
    corner_curves(left, errors, (2, 3), "oscillator frequency (GHz)", "Q lag on I less 90 degrees (deg)",
                  "Whole circuit, band codes 0 to 15; make lo-bands")
    corner_curves(right, swings, (1, 2), "divider input frequency (GHz)", "least clock swing that divides (V pk diff)",
                  "Divider alone; make lo-sensitivity")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        tuning(PLOTS / "tuning.png")
        swing_temperature(PLOTS / "swing_temperature.png")
        startup(PLOTS / "startup.png")
        quadrature(PLOTS / "quadrature.png")
    except (PlotError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: {PLOTS}/tuning.png, swing_temperature.png, startup.png and quadrature.png written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
