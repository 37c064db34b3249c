#!/usr/bin/env python3
"""Draws docs/tcsweep.png, the datasheet's TC trim curve: the 25..85 C TC of
IOUT0 against the TC code at each sign-off corner, MAG at the die's trimmed
code, from the tcsweep bench's printed values (`tc_ppm = ...`, one a code) in
a sign-off run folder.

    python3 docs/plot_tcsweep.py RUN_FOLDER "run name"
    (RUN_FOLDER: build/signoff/iref after `signoff run signoff/iref.toml`)

Needs matplotlib (docs only: pinned in docs/requirements.txt, not in the build's requirements).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")


def sweep(log):
    values = [float(line.split("=")[1]) for line in log.read_text().splitlines() if line.startswith("tc_ppm =")]
    if len(values) != 32:
        raise SystemExit(f"{log}: {len(values)} tc_ppm values, not 32")
    return values


def main(folder, run):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        ax.plot(range(32), sweep(Path(folder, "spec", "tcsweep", corner, "command.log")), marker=".", label=corner)
    ax.axhline(0, color="0.6", lw=0.8)
    ax.set_xlabel("TC code")
    ax.set_ylabel("25..85 °C TC of IOUT0 (ppm/°C)")
    ax.set_title("TC trim; all four leaves extracted", fontsize=10)
    ax.text(0.01, 0.01, run, transform=ax.transAxes, fontsize=6, color="0.4")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(Path(__file__).with_name("tcsweep.png"))


if __name__ == "__main__":
    main(*sys.argv[1:3])
