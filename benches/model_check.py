"""Bench model_check: the model against the transistors (design review S2).

The transistor die of this run is trimmed once by the production procedure;
the model's parameters are fitted from this run's netlist (model.fit), and
model and transistors are then evaluated at those same codes over the
trimmed bench's grid (-40..85 C, 1.62..1.98 V, four outputs). The model never
trims itself: one MAG step (0.6-0.7%) is larger than the row.

Figures:
  error_pct        the worst |I_model / I_transistors - 1| over the grid
  error_t, error_v where that worst lies (C, V)
  the fitted parameters of the node equations, for the record:
  r1_kohm, r1_tc1_ppm, rsh_kohm, vth_v, alpha_mv, n, vos_uv
"""

from benches.bench import GRID_T, GRID_V, figure, main, trimmed_die
from model import fit
from model.equations import solve


def compare(read, model, tc, mag, temps=GRID_T, vdds=GRID_V):
    """(worst relative error, temp, vdd) of model(t, v, tc, mag) against
    read(t, v, tc, mag), both four output currents, at the given codes."""
    worst = (-1.0, None, None)
    for t in temps:
        for v in vdds:
            got, want = model(t, v, tc, mag), read(t, v, tc, mag)
            if len(got) != len(want):
                raise ValueError("model and transistors give different output counts")
            err = max(abs(g / w - 1.0) for g, w in zip(got, want))
            if err > worst[0]:
                worst = (err, t, v)
    return worst


def run():
    die, codes = trimmed_die()
    params = fit.fit_die(die, codes.tc, codes.mag)
    fit.save(params, die.workdir / "model-params.json")
    err, t, v = compare(lambda *a: die.read(*a).iout, lambda *a: solve(params, *a).iout,
                        codes.tc, codes.mag)
    figure("error_pct", 100.0 * err)
    figure("error_t", t)
    figure("error_v", v)
    figure("r1_kohm", params.r1.at(25) / 1e3)
    figure("r1_tc1_ppm", params.r1.tc1 * 1e6)
    figure("rsh_kohm", params.r_sh.at(25) / 1e3)
    figure("vth_v", params.triode.vth25)
    figure("alpha_mv", params.triode.alpha * 1e3)
    figure("n", params.triode.n)
    figure("vos_uv", params.vos25 * 1e6)


if __name__ == "__main__":
    main(run, ["error_pct"])
