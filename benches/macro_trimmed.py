"""Bench macro_trimmed: one die of the whole drawn macro, extracted flat
(signoff/macro.toml: its netlist is subcircuit iref itself, so no top is
included), trimmed by the production procedure (order A) at the corner, then
read at the corner's own supply and temperature.

Figures:
  tc_code, mag_code  the codes the procedure chose
  iout_ua            each output, IOUT0..3 in order, at the corner's own
                     supply and temperature (the locked row macro_iout)
"""

from benches.bench import corner, figure, main, trimmed_die


def run():
    die, codes = trimmed_die(top=False)
    vdd, temp = corner()
    for current in die.read(temp, vdd, codes.tc, codes.mag).iout:
        figure("iout_ua", current * 1e6)


if __name__ == "__main__":
    main(run, ["iout_ua"])
