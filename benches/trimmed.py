"""Bench trimmed: the die after the production trim, over the specification's
grid of -40..85 C and 1.62..1.98 V, and at the default codes before trim.

Figures (each output, worst of the grid where a worst is asked):
  iout_ua            each output at the corner's own supply and temperature
  error_pct          worst |I/20 uA - 1| over the grid and the outputs
  tc_box_ppm         worst box TC over the outputs and supplies, after trim
  tc_untrimmed_ppm   the same at the default codes (TC 16, MAG 32); at the
                     corners only: its row is reported, with no mismatch
                     samples, so a mismatch sample skips that grid
  linereg_pct_per_v  worst line regulation over the outputs and temperatures
  iout0_t<T>_ua      IOUT0 after trim at 1.8 V and each grid temperature T
                     (m40 for -40 C): the trimmed curve, for the datasheet
  low_error_pct      RANGE high (the low-power range), the same codes: worst
                     |I/5 uA - 1| over the grid and the outputs
  iout_low_ua        each output with RANGE high at the corner's own supply
                     and temperature (printed, no row)
"""

import os

from benches import measure
from benches.bench import GRID_T, GRID_V, corner, figure, main, trimmed_die

DEFAULT_TC, DEFAULT_MAG = 16, 32
CURVE_VDD = 1.8
LOW_TARGET_A = 5e-6        # RANGE high: a quarter of the 20 uA range, no second trim


def curve_name(temp):
    """Figure name of IOUT0 at a grid temperature: iout0_tm40_ua, iout0_t25_ua."""
    return f"iout0_t{'m' if temp < 0 else ''}{abs(temp)}_ua"


def grid(die, tc, mag, rng=0):
    """{(temp, vdd): Reading} over the grid, RANGE at rng (0 low, 1 high)."""
    return {(t, v): die.read(t, v, tc, mag, rng=rng) for t in GRID_T for v in GRID_V}


def worst_box_tc(readings):
    return max(measure.box_tc_ppm(GRID_T, [readings[t, v].iout[k] for t in GRID_T])
               for v in GRID_V for k in range(4))


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    after = grid(die, codes.tc, codes.mag)
    own = after.get((temp, vdd)) or die.read(temp, vdd, codes.tc, codes.mag)
    for current in own.iout:
        figure("iout_ua", current * 1e6)
    figure("error_pct", measure.error_pct([i for r in after.values() for i in r.iout]))
    figure("tc_box_ppm", worst_box_tc(after))
    for t in GRID_T:
        figure(curve_name(t), after[t, CURVE_VDD].iout[0] * 1e6)
    figure("linereg_pct_per_v", max(
        measure.linereg_pct_per_v(GRID_V, [after[t, v].iout[k] for v in GRID_V])
        for t in GRID_T for k in range(4)))
    low = grid(die, codes.tc, codes.mag, rng=1)
    own_low = low.get((temp, vdd)) or die.read(temp, vdd, codes.tc, codes.mag, rng=1)
    for current in own_low.iout:
        figure("iout_low_ua", current * 1e6)
    figure("low_error_pct", measure.error_pct([i for r in low.values() for i in r.iout],
                                              target_a=LOW_TARGET_A))
    if not os.environ.get("SIGNOFF_SEED"):
        figure("tc_untrimmed_ppm", worst_box_tc(grid(die, DEFAULT_TC, DEFAULT_MAG)))


if __name__ == "__main__":
    main(run, ["iout_ua", "error_pct", "tc_box_ppm", "linereg_pct_per_v", "tc_untrimmed_ppm",
                "low_error_pct"]
         + [curve_name(t) for t in GRID_T])
