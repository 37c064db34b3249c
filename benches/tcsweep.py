"""Bench tcsweep: the TC trim at the corner, MAG code held at its trimmed value.

Figure:
  step_min_ppm   smallest rise of the 25..85 C TC from one TC code to the
                 next (worst output); a higher code must make the TC larger
  (tc_ppm is printed for each code of IOUT0, for the datasheet's curve)
"""

from benches import measure
from benches.bench import figure, main, trimmed_die

TRIM_VDD = 1.8


def run():
    die, codes = trimmed_die()
    slopes = []
    for tc in range(32):
        cold, hot = die.read(25, TRIM_VDD, tc, codes.mag), die.read(85, TRIM_VDD, tc, codes.mag)
        slopes.append([measure.tc_slope_ppm(cold.iout[k], hot.iout[k]) for k in range(4)])
        figure("tc_ppm", slopes[-1][0])
    figure("step_min_ppm", min(slopes[c + 1][k] - slopes[c][k] for c in range(31) for k in range(4)))


if __name__ == "__main__":
    main(run, ["step_min_ppm"])
