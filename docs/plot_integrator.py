#!/usr/bin/env python3
"""Draws docs/psrr.png and docs/noise.png, the datasheet's integrator curves:
IOUT0's PSRR and its current noise density against frequency at tt, trimmed
codes, from the curves that the psrr and noise benches write into their run
folders (psrr-curve.csv, noise-curve.csv) under `make integrator`.

    python3 docs/plot_integrator.py OUT_FOLDER "run name"
    (OUT_FOLDER: build/integrator, as benches/blocks/integrator.sh leaves it)

Needs matplotlib (docs only: pinned in docs/requirements.txt).
"""

import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def curve(folder, bench, name):
    path = Path(folder, f"{bench}-tt", "spec", bench, "tt", name)
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_integrator: {path}: {error}")
    if data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SystemExit(f"plot_integrator: {path}: not a curve of two columns")
    return data[:, 0], data[:, 1]


def draw(x, y, ylabel, title, run, out, logy=False):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    (ax.loglog if logy else ax.semilogx)(x, y, color="C0")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    ax.text(0.01, 0.01, run, transform=ax.transAxes, fontsize=6, color="0.4")
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(folder, run):
    here = Path(__file__).parent
    f, db = curve(folder, "psrr", "psrr-curve.csv")
    draw(f, db, "PSRR of IOUT0 (dB re 1/V)",
         "IOUT0 PSRR, tt, trimmed; all four leaves extracted (C only)", run, here / "psrr.png")
    f, density = curve(folder, "noise", "noise-curve.csv")
    draw(f, density * 1e12, "IOUT0 noise (pA/√Hz)",
         "IOUT0 current noise, tt, trimmed; all four leaves extracted (C only)", run,
         here / "noise.png", logy=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 docs/plot_integrator.py OUT_FOLDER 'run name'")
    main(*sys.argv[1:3])
