"""Bench magsweep: the magnitude trim at typical, TC code held at its trimmed value.

Figures:
  step_max_pct   largest step from one MAG code to the next, % of the current (worst output)
  step_min_pct   smallest such step (monotonic above 0; worst output)
  tc_shift_ppm   |end-point TC at MAG 63 - at MAG 0| over -40..85 C (worst output)
  iout0_ua       IOUT0 at each MAG code 0..63 in order (one line a code), for
                 the datasheet's curve
"""

from benches import measure
from benches.bench import figure, main, trimmed_die

TRIM_VDD = 1.8
ENDS_T = (-40, 25, 85)


def run():
    die, codes = trimmed_die()
    sweep = [die.read(25, TRIM_VDD, codes.tc, mag) for mag in range(64)]
    steps = [measure.code_steps_pct([r.iout[k] for r in sweep]) for k in range(4)]
    for r in sweep:
        figure("iout0_ua", r.iout[0] * 1e6)
    figure("step_max_pct", max(max(s) for s in steps))
    figure("step_min_pct", min(min(s) for s in steps))
    ends = {mag: [die.read(t, TRIM_VDD, codes.tc, mag) for t in ENDS_T] for mag in (0, 63)}
    tc = {mag: [measure.endpoint_tc_ppm(ENDS_T, [r.iout[k] for r in ends[mag]]) for k in range(4)]
          for mag in (0, 63)}
    figure("tc_shift_ppm", max(abs(tc[63][k] - tc[0][k]) for k in range(4)))


if __name__ == "__main__":
    main(run, ["step_max_pct", "step_min_pct", "tc_shift_ppm"])
