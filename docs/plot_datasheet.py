#!/usr/bin/env python3
"""Draws the datasheet's curves from one sign-off run folder (build/signoff/iref
after `signoff run signoff/iref.toml`), each from the benches' printed values:

  trimmed_curve.png   IOUT0 after trim against temperature, 1.8 V, at the three
                      sign-off corners (trimmed bench: iout0_t*_ua)
  magsteps.png        IOUT0 against the MAG code at tt, TC at its trimmed code,
                      and each step in % (magsweep bench: iout0_ua)
  mc_histogram.png    the worst error after trim of the 30 mismatch samples
                      (spec/values.csv: iout_error_mc)
  yield_histogram.png the model's 1000 dies at each corner, worst error after
                      trim (model_yield bench: model-dies.csv)

    python3 docs/plot_datasheet.py RUN_FOLDER "run name" [OUT_FOLDER]

Needs matplotlib (docs only: pinned in docs/requirements.txt, not in the build's requirements).
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
GRID_T = (-40, -20, 0, 25, 45, 65, 85)


def printed(log, name):
    """Every value printed as `name = value` in a bench's command.log."""
    pat = re.compile(rf"^{re.escape(name)} = (\S+)$")
    values = [float(m.group(1)) for line in log.read_text().splitlines() if (m := pat.match(line))]
    if not values:
        raise SystemExit(f"{log}: no {name}")
    return values


def stamp(ax, run):
    ax.text(0.01, 0.01, run, transform=ax.transAxes, fontsize=6, color="0.4")


def finish(fig, ax, labels, run, path, legend=True):
    """Axis labels and title (x, y, title), the run's name, legend, file."""
    xlabel, ylabel, title = labels
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    stamp(ax, run)
    if legend:
        ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def trimmed_curve(folder, run, out):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        log = Path(folder, "spec", "trimmed", corner, "command.log")
        name = lambda t: f"iout0_t{'m' if t < 0 else ''}{abs(t)}_ua"
        ax.plot(GRID_T, [printed(log, name(t))[0] for t in GRID_T], marker=".", label=corner)
    for y in (19.4, 20.6):
        ax.axhline(y, color="0.7", lw=0.8, ls="--")
    finish(fig, ax, ("temperature (°C)", "IOUT0 after trim at 1.8 V (µA)",
                     "Trimmed output current; all four leaves extracted"), run, Path(out, "trimmed_curve.png"))


def magsteps(folder, run, out):
    currents = printed(Path(folder, "spec", "magsweep", "tt", "command.log"), "iout0_ua")
    if len(currents) != 64:
        raise SystemExit(f"magsweep: {len(currents)} currents, not 64")
    steps = [100.0 * (b / a - 1.0) for a, b in zip(currents, currents[1:])]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    a1.plot(range(64), currents, marker=".", ms=3)
    a1.set_ylabel("IOUT0 at 25 °C (µA)")
    a1.set_title("Magnitude trim at tt; all four leaves extracted", fontsize=10)
    a2.bar(range(1, 64), steps, width=0.7)
    a2.axhline(0.8, color="0.6", lw=0.8, ls="--")
    a2.set_ylabel("step (%)")
    a2.set_xlabel("MAG code")
    stamp(a2, run)
    fig.tight_layout()
    fig.savefig(Path(out, "magsteps.png"))


def mc_histogram(folder, run, out):
    with open(Path(folder, "spec", "values.csv")) as f:
        errors = [float(r["value"]) for r in csv.DictReader(f) if r["row"] == "iout_error_mc"]
    if len(errors) < 10:
        raise SystemExit(f"values.csv: {len(errors)} iout_error_mc samples")
    fig, ax = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    ax.hist(errors, bins=12)
    ax.axvline(3.0, color="0.6", lw=0.8, ls="--")
    finish(fig, ax, ("worst |I/20 µA − 1| after trim (%)", "samples",
                     f"{len(errors)} mismatch samples at tt, each trimmed; all four leaves extracted"),
           run, Path(out, "mc_histogram.png"), legend=False)


def yield_histogram(folder, run, out):
    fig, ax = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    errors = {}
    for corner in CORNERS:
        path = Path(folder, "spec", "model_yield", corner, "model-dies.csv")
        with open(path) as f:
            errors[corner] = [float(r["error_pct"]) for r in csv.DictReader(f)]
        if len(errors[corner]) != 1000:
            raise SystemExit(f"{path}: {len(errors[corner])} dies, not 1000")
    # one set of bins for every corner, so that the heights compare
    top = max(3.2, max(max(e) for e in errors.values()) * 1.02)
    bins = [top * i / 64 for i in range(65)]
    for corner in CORNERS:
        ax.hist(errors[corner], bins=bins, histtype="step", label=corner)
    ax.axvline(3.0, color="0.6", lw=0.8, ls="--")
    finish(fig, ax, ("worst |I/20 µA − 1| after trim (%)", "dies",
                     "Model: 1000 dies a corner, trimmed through the model tester"),
           run, Path(out, "yield_histogram.png"))


def main(folder, run, out="docs"):
    for draw in (trimmed_curve, magsteps, mc_histogram, yield_histogram):
        draw(folder, run, out)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
