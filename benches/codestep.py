"""Bench codestep (no row; `make integrator`): IOUT0's settling after a
magnitude-code step of one code while running, trimmed die, at the corner's
own supply and temperature: MAG from the trimmed code to the next (the one
below if the trimmed code is 63) at STEP_UP_S, and back at STEP_DOWN_S; each
bit that differs changes at once, with 1 ns edges (the fixture's bit sources
given a waveform), IOUT0 into its consumer.

Settling (benches/integrator.settle_s): from the code edge until IOUT0 last
lies outside 10% of the step's size about its final value (the mean of
the last WINDOW_S before the next edge or the end), both directions. The
transient's largest step is TMAX_S, the figures' resolution.

Figures:
  mag_from, mag_to    the codes
  step_na             IOUT0's step, up then down (signed)
  settle_us           up then down
  peak_dev_na         IOUT0's largest departure from its final value after each edge
"""

import numpy as np

from benches import integrator as ig
from benches.bench import corner, figure, main, trimmed_die, waves
from trim.die import code_bits

STEP_UP_S, STEP_DOWN_S, STOP_S = 5e-6, 30e-6, 55e-6
WINDOW_S = 2e-6
EDGE_S = 1e-9
TMAX_S = 50e-9


def bit_waves(code_from, code_to, t_up, t_down):
    """{bit source: pwl text} for the MAG bits that differ between the codes."""
    a, b = code_bits(0, code_from), code_bits(0, code_to)
    out = {}
    for name in a:
        if name.startswith("vmgb") and a[name] != b[name]:
            x, y = a[name], b[name]
            out[name] = (f"0 {x} {t_up:.9g} {x} {t_up + EDGE_S:.9g} {y} "
                         f"{t_down:.9g} {y} {t_down + EDGE_S:.9g} {x}")
    return out


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    to = codes.mag + 1 if codes.mag < 63 else codes.mag - 1
    figure("mag_from", codes.mag)
    figure("mag_to", to)
    alters = [f"alter @{name}[pwl] = [ {text} ]"
              for name, text in bit_waves(codes.mag, to, STEP_UP_S, STEP_DOWN_S).items()]
    body = [*die.setup(temp, vdd, codes.tc, codes.mag), ".control", *alters,
            f"tran 10n {STOP_S:g} 0 {TMAX_S:g}"]
    t, i0 = waves(die, "codestep", body, ["i(vm0)"])
    for start, end in ((STEP_UP_S, STEP_DOWN_S), (STEP_DOWN_S, STOP_S)):
        settle, step = ig.settle_s(t, i0, start, end, WINDOW_S)
        final = i0[(t >= end - WINDOW_S) & (t <= end)].mean()
        stretch = (t >= start) & (t <= end)
        figure("step_na", 1e9 * step)
        figure("settle_us", 1e6 * settle)
        figure("peak_dev_na", 1e9 * float(np.max(np.abs(i0[stretch] - final))))
    np.savetxt(die.workdir / "codestep-curve.csv", np.column_stack([t, i0]), delimiter=",",
               header="t_s,iout0_a", comments="", fmt="%.9g")


if __name__ == "__main__":
    main(run, [])
