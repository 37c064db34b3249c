"""Bench enoff (no row; `make integrator`): the macro with EN low at the
corner's own supply and temperature, trimmed codes: the VDD current, the
current drawn from the bandgap's VBG pin, and each output's leakage, with
the four outputs held by sources at 0.9 V, then at 0.3 V, then at VDD - 0.5 V
(the output range's ends). Operating points only, on the netlist without
its capacitors.

An output's leakage is the current it sources into its held source
(positive out of the pin). The VDD current is all that VDD gives, what the
outputs leak included. At tt the leakage is of the size of ngspice's gmin
(1e-12 S across each junction): an upper bound set by the simulator
(docs/failures.md, enoff bench).

Figures, one a held voltage (0.9, 0.3, VDD - 0.5 V, in that order):
  ivdd_off_na     VDD current
  ivbg_off_na     the VBG pin's load, (vbg - v(VBG)) / rbg
  ileak_na        IOUT0..3 in order
  ileak_worst_na  the largest |leakage| of the four
"""

from benches import integrator as ig
from benches.bench import corner, figure, main, trimmed_die
from trim.die import DieError


def held(vdd):
    return (0.9, 0.3, round(vdd - 0.5, 9))


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ig.MeasureError("no leakage values")
    return max(values, key=abs)


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    nodes = ig.instance()[1]
    outs = ig.present(ig.OUTPUTS, nodes)
    if len(outs) != 4:
        raise ig.MeasureError(f"the instance has outputs {outs}, not IOUT0..3")
    body = [*die.setup(temp, vdd, codes.tc, codes.mag, enable="0"),
            *(f"vo{k} {o} 0 0.9" for k, o in enumerate(outs)), ".control"]
    names = []
    for n, volts in enumerate(held(vdd)):
        body += [f"alter vo{k} dc={volts:.9g}" for k in range(4)]
        body += ["op", f"let ivdd{n} = -i(vvdd)", f"let vbg{n} = v(VBG)"]
        body += [f"let il{n}_{k} = i(vo{k})" for k in range(4)]
        row = [f"ivdd{n}", f"vbg{n}"] + [f"il{n}_{k}" for k in range(4)]
        body += ["print " + " ".join(row)]
        names.append(row)
    values, log = die.run("enoff", body, consumers=False, dc=True)
    for row in names:
        missing = [r for r in row if r not in values]
        if missing:
            raise DieError(f"{log}: ngspice printed no {', '.join(missing)}")
        figure("ivdd_off_na", 1e9 * values[row[0]])
        figure("ivbg_off_na", 1e9 * (die.vbg - values[row[1]]) / die.rbg)
        leaks = [values[r] for r in row[2:]]
        for leak in leaks:
            figure("ileak_na", 1e9 * leak)
        figure("ileak_worst_na", 1e9 * worst_abs(leaks))


if __name__ == "__main__":
    main(run, [])
