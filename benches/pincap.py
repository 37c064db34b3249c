"""Bench pincap (no row; `make integrator`): the input capacitance of each
digital pin (EN, RANGE, TC4..0, MAG5..0; benches/integrator.DIGITAL), at
the corner's own supply and temperature, trimmed codes. The macro's
instance is benches/dut.spice's with every measured pin moved off the
fixture's driver onto a probe source of its own (driver removed), DC at the
level the driver gave it (EN high, RANGE low, the code bits); one AC run a
pin, 1 V on its probe alone, at FREQ_HZ. C = -Im(i_ac) / (2 pi f), i_ac the
probe's branch current (benches/integrator.capacitance_f). The pin's
capacitance is what the drawn leaves' extraction and the top's lumped
wiring give (capacitance only): gates, junctions and wires to VSS, VDD
and other nets, all of which AC ground holds still.

Figures, in the table's order (a pin the instance lacks is skipped with a note):
  cin_<pin>_ff  one a pin (cin_en_ff, cin_tc4_ff, ...), fF
  cin_most_ff   the largest
"""

from benches import integrator as ig
from benches.bench import corner, figure, main, trimmed_die
from trim.die import DieError

FREQ_HZ = 1e6


def probed(nodes, pins):
    """The instance's nodes with each measured pin on its probe node P_<pin>."""
    return [f"P_{n}" if n in pins else n for n in nodes]


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    name, nodes, subckt = ig.instance()
    pins = ig.present(ig.DIGITAL, nodes)
    level = ig.levels(codes.tc, codes.mag)
    body = [*die.setup(temp, vdd, codes.tc, codes.mag),
            f"{name} {' '.join(probed(nodes, pins))} {subckt}",
            *(f"vp_{p} P_{p} 0 dc {level[p] * vdd:.6g} ac 0" for p in pins), ".control"]
    for p in pins:
        body += [f"alter vp_{q} ac={1 if q == p else 0}" for q in pins]
        body += [f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}", f"let cim_{p} = imag(i(vp_{p}))",
                 f"let cre_{p} = real(i(vp_{p}))", f"print cim_{p} cre_{p}"]
    values, log = die.run("pincap", body, dut=False)
    caps = []
    for p in pins:
        keys = [f"cim_{p}".lower(), f"cre_{p}".lower()]
        missing = [k for k in keys if k not in values]
        if missing:
            raise DieError(f"{log}: ngspice printed no {', '.join(missing)}")
        caps.append(ig.capacitance_f(complex(values[keys[1]], values[keys[0]]), FREQ_HZ))
        figure(f"cin_{p.lower()}_ff", caps[-1] * 1e15)
    figure("cin_most_ff", max(caps) * 1e15)


if __name__ == "__main__":
    main(run, [])
