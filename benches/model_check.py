"""Bench model_check: the model against the transistors (design reviews S2, T2).

The model's parameters come from block decks of this run's netlist alone
(model.fit.fit_blocks: single resistors, the forced core, the strings, the
core in its loop, the mirror with I1 read at a held MID), never from the macro die that it is compared with. The
transistor die of this run is trimmed once by the production procedure; model
and transistors are then evaluated at those same codes over the trimmed
bench's grid (-40..85 C, 1.62..1.98 V, four outputs). The model never trims
itself: one MAG step (0.6-0.7%) is larger than the row. The window's ends,
TC 0 and 31 x MAG 0 and 63, are compared too, at the grid's temperatures and
1.8 V alone (28 readings; the full grid would add 56), and printed.

Figures:
  error_pct        the worst |I_model / I_transistors - 1| over the grid
  error_t, error_v where that worst lies (C, V)
  error_ends_pct   the same at the code ends, 1.8 V; error_ends_tc, _mag, _t
  triode_fit_pct   the triode law's worst miss of its own sweep points
  vq_min_v, vq_max_v  the gate voltages that the code ends reach, inside the
                   sweep of sweep_vq_min_v..sweep_vq_max_v (checked)
  the fitted parameters, for the record: r1_kohm, r1_tc1_ppm, r1_head_ohm,
  rsh_kohm, vth_v, alpha_mv, n, vos_uv, mirror0, lam_ppm_v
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


ENDS = tuple((tc, mag) for tc in (0, 31) for mag in (0, 63))


def run():
    die, codes = trimmed_die()
    params = fit.fit_blocks(die)
    vq_lo, vq_hi, _, _ = fit.cover(params, GRID_T)
    fit.save(params, die.workdir / "model-params.json")
    read = lambda *a: die.read(*a).iout
    model = lambda *a: solve(params, *a).iout
    err, t, v = compare(read, model, codes.tc, codes.mag)
    figure("error_pct", 100.0 * err)
    figure("error_t", t)
    figure("error_v", v)
    ends = max((compare(read, model, tc, mag, GRID_T, (1.8,)) + (tc, mag) for tc, mag in ENDS),
               key=lambda e: e[0])
    figure("error_ends_pct", 100.0 * ends[0])
    figure("error_ends_tc", ends[3])
    figure("error_ends_mag", ends[4])
    figure("error_ends_t", ends[1])
    figure("triode_fit_pct", 100.0 * params.notes["triode_worst"])
    figure("vq_min_v", vq_lo)
    figure("vq_max_v", vq_hi)
    figure("sweep_vq_min_v", params.notes["sweep_vq"][0])
    figure("sweep_vq_max_v", params.notes["sweep_vq"][1])
    figure("r1_kohm", params.r1.at(25) / 1e3)
    figure("r1_tc1_ppm", params.r1.tc1 * 1e6)
    figure("r1_head_ohm", params.r1.head)
    figure("rsh_kohm", params.r_sh.at(25) / 1e3)
    figure("vth_v", params.triode.vth25)
    figure("alpha_mv", params.triode.alpha * 1e3)
    figure("n", params.triode.n)
    figure("vos_uv", params.vos25 * 1e6)
    figure("mirror0", params.mirror[0])
    figure("lam_ppm_v", params.lam * 1e6)


if __name__ == "__main__":
    main(run, ["error_pct"])
