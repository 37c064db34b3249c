"""Bench trim_target: the trim's target-slope option (trim --target-slope)
against the specification's procedure (target 0). No row reads it; every row
stays on the specification's procedure. `make trim-target` runs it
(benches/blocks/trim_target.sh).

The target is TRIM_TARGET_PPM (ppm/C) from the environment. `design` and
`model` take this corner's own design figure when it is unset; `die` needs it.

python3 -m benches.trim_target design
    The corner's fit (model.fit.fit_blocks) and the design's target from it
    (model.target.design_target: the nominal die trimmed, IOUT0 at 1.8 V
    over the grid's temperatures fitted by a parabola, b taken at the code
    that the target picks):
      target_design_ppm   65 K * b, ppm/C
      curvature_ppm_k2    b, ppm/K^2;  slope_a_ppm  a, ppm/C;  vertex_c
                          (at the nominal die's code trimmed to the target)
      box_zero_ppm, box_target_ppm   the parabola's box TC at the
                          procedure's zero slope and at the target
      nominal_tc, nominal_mag        the nominal die's codes at the target
      first_target_ppm, first_curvature_ppm_k2, first_tc   the same from
                          the specification's code alone (the first step)
      design_steps        how many codes the search visited
    and writes the fit to model-params.json in its run folder.
python3 -m benches.trim_target model
    As design, then model_yield's 1000 dies (the same fit, spreads, seed and
    tester errors) trimmed by the specification's procedure (spec_) and with
    the target (target_): for each, yield_pct, worst_error_pct,
    error_p50_pct, box_p50_ppm, box_max_ppm (worst output and supply a die),
    clamped_pct (share of dies with the TC code clamped); nominal_box_ppm and
    nominal_error_pct of the nominal die (ideal tester); target_ppm used.
python3 -m benches.trim_target die
    This run's transistor die trimmed by the specification's procedure
    (spec_) and with the target (target_), each over the trimmed bench's grid
    (-40..85 C, 1.62..1.98 V, four outputs): tc_code, mag_code, tc_clamped,
    error_pct (worst |Iout/20 uA - 1|), tc_box_ppm (worst output and supply),
    slope_ppm (IOUT0's 25..85 C slope at 1.8 V) and iout0_t<T>_ua.
"""

import os
import sys

import numpy as np

from benches import measure
from benches.bench import GRID_T, GRID_V, ORDER, fail, figure, main
from benches.model_yield import DIES, DIES_SEED, fitted
from benches.trimmed import CURVE_VDD, curve_name, grid, worst_box_tc
from model import fit
from model.dies import ModelTester, population, summary, trim_and_judge
from model.target import design_target
from trim.die import SimulatedDie
from trim.procedure import check_target, trim_die

VARIABLE = "TRIM_TARGET_PPM"


def given_target():
    """TRIM_TARGET_PPM as ppm/C, or None when unset; garbled fails."""
    text = os.environ.get(VARIABLE)
    if text is None:
        return None
    try:
        return check_target(text)
    except ValueError as e:
        fail(f"{VARIABLE}: {e}")


def print_design(nominal):
    d = design_target(nominal, GRID_T)
    figure("target_design_ppm", d["target"] * 1e6)
    figure("curvature_ppm_k2", d["b"] * 1e6)
    figure("slope_a_ppm", d["a"] * 1e6)
    figure("vertex_c", d["vertex_c"])
    figure("box_zero_ppm", d["box_zero"] * 1e6)
    figure("box_target_ppm", d["box_target"] * 1e6)
    figure("nominal_tc", d["tc"])
    figure("nominal_mag", d["mag"])
    figure("first_target_ppm", d["first_target"] * 1e6)
    figure("first_curvature_ppm_k2", d["first_b"] * 1e6)
    figure("first_tc", d["steps"][0])
    figure("design_steps", len(d["steps"]))
    return d["target"] * 1e6


def run_design():
    die = SimulatedDie.from_env()
    nominal = fit.fit_blocks(die)
    fit.save(nominal, die.workdir / "model-params.json")
    print_design(nominal)


def run_model():
    given = given_target()
    nominal, sigmas, strings, _, _ = fitted(SimulatedDie.from_env())
    own = print_design(nominal)
    target = own if given is None else given
    figure("target_ppm", target)
    for name, t in (("spec", 0.0), ("target", target)):
        dies = population(nominal, sigmas, strings, DIES, DIES_SEED, ORDER, GRID_T, GRID_V, True,
                          target_ppm=t, box=True)
        y, worst, _ = summary(dies)
        errors = np.array([o.error for o in dies])
        boxes = np.array([o.box_ppm for o in dies])
        boxes = boxes[np.isfinite(boxes)]
        figure(f"{name}_yield_pct", y)
        figure(f"{name}_worst_error_pct", worst)
        figure(f"{name}_error_p50_pct", 100.0 * float(np.median(errors)))
        figure(f"{name}_box_p50_ppm", float(np.median(boxes)) if boxes.size else float("nan"))
        figure(f"{name}_box_max_ppm", float(boxes.max()) if boxes.size else float("nan"))
        figure(f"{name}_clamped_pct", 100.0 * sum(o.clamped for o in dies) / len(dies))
        one = trim_and_judge(nominal, ModelTester(nominal, np.random.default_rng(0)), ORDER,
                             GRID_T, GRID_V, target_ppm=t, box=True)
        figure(f"{name}_nominal_tc", one.tc)
        figure(f"{name}_nominal_box_ppm", one.box_ppm)
        figure(f"{name}_nominal_error_pct", 100.0 * one.error)


def run_die():
    target = given_target()
    if target is None:
        fail(f"no {VARIABLE}: the die bench trims to a given target (ppm/C)")
    die = SimulatedDie.from_env()
    figure("target_ppm", target)
    for name, t in (("spec", 0.0), ("target", target)):
        codes, _ = trim_die(die, ORDER, target_ppm=t)
        after = grid(die, codes.tc, codes.mag)
        figure(f"{name}_tc_code", codes.tc)
        figure(f"{name}_mag_code", codes.mag)
        figure(f"{name}_tc_clamped", int(codes.tc_clamped))
        figure(f"{name}_error_pct", measure.error_pct([i for r in after.values() for i in r.iout]))
        figure(f"{name}_tc_box_ppm", worst_box_tc(after))
        figure(f"{name}_slope_ppm", measure.tc_slope_ppm(after[25, CURVE_VDD].iout[0],
                                                         after[85, CURVE_VDD].iout[0]))
        for temp in GRID_T:
            figure(f"{name}_{curve_name(temp)}", after[temp, CURVE_VDD].iout[0] * 1e6)


MODES = {"design": (run_design, ["target_design_ppm"]),
         "model": (run_model, ["spec_yield_pct", "target_yield_pct"]),
         "die": (run_die, ["spec_error_pct", "target_error_pct"])}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        fail(f"usage: python3 -m benches.trim_target {'|'.join(MODES)}")
    main(*MODES[sys.argv[1]])
