"""Bench model_yield: 1000 model dies at this run's corner, each trimmed by
trim/'s own procedure through a model tester (design review T3).

The nominal parameters are fitted from this run's netlist by its block decks
(model.fit.fit_blocks); every code's gate voltage and current lies inside the
rcomp sweep (model.fit.cover). Each die draws process (the kit's die-to-die
spreads of the nfet's threshold and Kn, res_high_po's sheet and heads:
model.kit) about that fit, and mismatch: the strings' units and R1's and the
shunt's bodies and heads with the kit's two terms; the triode's threshold
and Kn, the OTA's offset and the outputs' ratios at -40, 25 and 85 C with
the covariances of 30 fixed-seed mismatch runs of the same netlist
(model.fit.mismatch). The tester's reading noise is IOUT0's .noise over its
bandwidth (model.noise). The dies are drawn with a fixed seed (DIES_SEED)
and trimmed twice: with the tester's noise and its +-1 C temperature error,
and without them.

Figures:
  yield_pct          share of dies within 20 uA +-3% over -40..85 C and
                     1.62..1.98 V, all four outputs (with the tester's errors)
  yield_ideal_pct    the same with an ideal tester
  worst_error_pct    the largest error of any die (with the tester's errors)
  worst_tc, worst_mag  that die's codes
  clamped_loss_pct   share of dies lost with a clamped TC code
  in_10hz_pa, in_1khz_pa, in_100khz_pa   IOUT0's noise density, pA/sqrt(Hz)
  in_total_na        its integral from 10 Hz to 1 MHz, nA rms
  read_sigma_ppm     the tester's reading noise, relative (10 Hz..1 kHz)
  sigma_vth_mv, sigma_kn_pct   the triode's mismatch (from the runs)
  sigma_vos_uv_m40, _25, _85    the offset's mismatch at each temperature
  sigma_ratio_pct    the largest output-ratio sigma at any temperature
  sigma_r1_body_pct, sigma_r1_head_pct   R1's mismatch, the kit's two terms
  sigma_r1_runs_pct  R1's sigma in the mismatch runs (for comparison)
  sigma_mag_unit_pct, sigma_tc_unit_pct  a string unit's mismatch
  process_vth_mv, process_sheet_pct      the process sigmas drawn
  error_p50_pct, error_p99_pct   the median and 99th percentile of the error
It writes model-dies.csv in its run folder: each die's error, codes and clamp.
"""

import math
from dataclasses import replace

import numpy as np

from benches.bench import GRID_T, GRID_V, ORDER, corner, figure, main
from model import fit, noise
from model.dies import Strings, population, string_units, summary
from trim.die import SimulatedDie
from trim.procedure import MAG_START, TC_DEFAULT

DIES = 1000
DIES_SEED = 20261224


def strings(notes):
    """The strings' unit counts and the fitted foot shares."""
    mag_taps, mag_total, tc_taps, tc_total = string_units()
    return Strings(mag_taps, mag_total, notes["foot_units_mag"],
                   tc_taps, tc_total, notes["foot_units_tc"])


def fitted(die):
    """The corner's fit and its spreads from this run's netlist: (nominal
    Params, Sigmas with the tester's reading noise, Strings, IOUT0's noise
    figures, the reading's relative sigma)."""
    nominal = fit.fit_blocks(die)
    fit.cover(nominal, GRID_T)
    samples, vq_a, vq_b = fit.mismatch(die, nominal)
    sigmas = fit.sigmas_from(samples, nominal, vq_a, vq_b)
    nz = noise.macro_noise(die, 25.0, 1.8, TC_DEFAULT, MAG_START)
    read_sigma = nz["nz_tester"] / die.read(25.0, 1.8, TC_DEFAULT, MAG_START).iout[0]
    return nominal, replace(sigmas, reading=read_sigma), strings(nominal.notes), nz, read_sigma


def run():
    die = SimulatedDie.from_env()
    nominal, sigmas, s, nz, read_sigma = fitted(die)
    real = population(nominal, sigmas, s, DIES, DIES_SEED, ORDER, GRID_T, GRID_V, True)
    ideal = population(nominal, sigmas, s, DIES, DIES_SEED, ORDER, GRID_T, GRID_V, False)
    y, worst, clamped = summary(real)
    figure("yield_pct", y)
    figure("yield_ideal_pct", summary(ideal)[0])
    figure("worst_error_pct", worst)
    w = max(real, key=lambda o: o.error)
    figure("worst_tc", w.tc)
    figure("worst_mag", w.mag)
    figure("clamped_loss_pct", clamped)
    errors = np.array([o.error for o in real])
    # every die's worst error, for the datasheet's histogram (output only)
    np.savetxt(die.workdir / "model-dies.csv",
               np.array([[100.0 * o.error, o.tc, o.mag, int(o.clamped)] for o in real]),
               fmt="%.6g", delimiter=",", header="error_pct,tc,mag,clamped", comments="")
    for q in (50, 99):
        figure(f"error_p{q}_pct", 100.0 * float(np.percentile(errors, q)))
    figure("in_10hz_pa", nz["nz_10"] * 1e12)
    figure("in_1khz_pa", nz["nz_1000"] * 1e12)
    figure("in_100khz_pa", nz["nz_100000"] * 1e12)
    figure("in_total_na", nz["nz_total"] * 1e9)
    figure("read_sigma_ppm", read_sigma * 1e6)
    vth, kn = sigmas.sd("triode")
    figure("sigma_vth_mv", vth * 1e3)
    figure("sigma_kn_pct", kn * 100)
    for name, sd in zip(("m40", "25", "85"), sigmas.sd("vos")):
        figure(f"sigma_vos_uv_{name}", sd * 1e6)
    figure("sigma_ratio_pct", 100 * max(math.sqrt(c[i][i]) for c in sigmas.ratio for i in range(3)))
    figure("sigma_r1_body_pct", sigmas.r1[0] * 100)
    figure("sigma_r1_head_pct", sigmas.r1[1] * 100)
    figure("sigma_r1_runs_pct", sigmas.measured["r1"] * 100)
    figure("sigma_mag_unit_pct", sigmas.mag_unit * 100)
    figure("sigma_tc_unit_pct", sigmas.tc_unit * 100)
    figure("process_vth_mv", sigmas.process[0] * 1e3)
    figure("process_sheet_pct", sigmas.process[2] * 100)


if __name__ == "__main__":
    main(run, ["yield_pct"])
