"""Bench rout (no row; `make integrator`): each output's small-signal
output resistance at 0.9 V, trimmed codes: the four outputs held by sources
at 0.9 V, an AC amplitude of 1 V on one output's source at a time, at
FREQ_HZ (1 Hz: the outputs' capacitance, a few pF, takes 1e-11 A/V there,
under a thousandth of the real part). R = -1 / Re(i_ac), i_ac the held
source's AC current, which is the output's sourced current
(benches/integrator.rout_ohm): dV/dI at the operating point, as a DC
sweep's slope would give it without its difference of two nearly equal
currents.

Figures:
  rout_mohm         IOUT0..3 in order, MOhm
  rout_least_mohm   the least of the four
"""

from benches import integrator as ig
from benches.bench import corner, figure, main, trimmed_die
from trim.die import DieError

HELD_V = 0.9
FREQ_HZ = 1.0


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    outs = ig.present(ig.OUTPUTS, ig.instance()[1])
    if len(outs) != 4:
        raise ig.MeasureError(f"the instance has outputs {outs}, not IOUT0..3")
    body = [*die.setup(temp, vdd, codes.tc, codes.mag),
            *(f"vo{k} {o} 0 dc {HELD_V} ac 0" for k, o in enumerate(outs)), ".control"]
    for k in range(4):
        body += [f"alter vo{j} ac={1 if j == k else 0}" for j in range(4)]
        body += [f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
                 f"let gre{k} = real(i(vo{k}))", f"let gim{k} = imag(i(vo{k}))",
                 f"print gre{k} gim{k}"]
    values, log = die.run("rout", body, consumers=False)
    routs = []
    for k in range(4):
        names = [f"gre{k}", f"gim{k}"]
        missing = [n for n in names if n not in values]
        if missing:
            raise DieError(f"{log}: ngspice printed no {', '.join(missing)}")
        routs.append(ig.rout_ohm(complex(values[names[0]], values[names[1]])))
        figure("rout_mohm", routs[-1] / 1e6)
    figure("rout_least_mohm", min(routs) / 1e6)


if __name__ == "__main__":
    main(run, [])
