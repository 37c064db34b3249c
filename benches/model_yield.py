"""Bench model_yield: 1000 model dies at this run's corner, each trimmed by
trim/'s own procedure through a model tester.

The nominal parameters are fitted from this run's netlist at the default
codes (model.fit.fit_die); the sigmas come from 30 fixed-seed mismatch runs
of the same netlist (model.fit.mismatch) and, for the strings' units, from
the kit's resistor mismatch; the tester's reading noise is IOUT0's .noise
over its bandwidth (model.noise). The dies are drawn with a fixed seed
(DIES_SEED) and trimmed twice: with the tester's noise and its +-1 C
temperature error, and without them.

Figures:
  yield_pct          share of dies within 20 uA +-3% over -40..85 C and
                     1.62..1.98 V, all four outputs (with the tester's errors)
  yield_ideal_pct    the same with an ideal tester
  worst_error_pct    the largest error of any die (with the tester's errors)
  clamped_loss_pct   share of dies lost with a clamped TC code
  in_10hz_pa, in_1khz_pa, in_100khz_pa   IOUT0's noise density, pA/sqrt(Hz)
  in_total_na        its integral from 10 Hz to 1 MHz, nA rms
  read_sigma_ppm     the tester's reading noise, relative (10 Hz..1 kHz)
  sigma_r1_pct, sigma_rsh_pct, sigma_vth_mv, sigma_vos_uv, sigma_ratio_pct
                     the mismatch sigmas used
  error_p50_pct, error_p99_pct   the median and 99th percentile of the error
It writes model-dies.csv in its run folder: each die's error, codes and clamp.
"""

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


def run():
    die = SimulatedDie.from_env()
    vdd, temp = corner()
    nominal = fit.fit_die(die, TC_DEFAULT, MAG_START)
    sigmas = fit.sigmas_from(fit.mismatch(die), nominal.triode.n)
    nz = noise.macro_noise(die, 25.0, 1.8, TC_DEFAULT, MAG_START)
    read_sigma = nz["nz_tester"] / die.read(25.0, 1.8, TC_DEFAULT, MAG_START).iout[0]
    sigmas = replace(sigmas, reading=read_sigma)
    s = strings(nominal.notes)
    real = population(nominal, sigmas, s, DIES, DIES_SEED, ORDER, GRID_T, GRID_V, True)
    ideal = population(nominal, sigmas, s, DIES, DIES_SEED, ORDER, GRID_T, GRID_V, False)
    y, worst, clamped = summary(real)
    figure("yield_pct", y)
    figure("yield_ideal_pct", summary(ideal)[0])
    figure("worst_error_pct", worst)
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
    figure("sigma_r1_pct", sigmas.r1 * 100)
    figure("sigma_rsh_pct", sigmas.r_sh * 100)
    figure("sigma_vth_mv", sigmas.vth * 1e3)
    figure("sigma_vos_uv", sigmas.vos * 1e6)
    figure("sigma_ratio_pct", max(sigmas.ratio) * 100)


if __name__ == "__main__":
    main(run, ["yield_pct"])
