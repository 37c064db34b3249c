"""Bench isupply: supply current of the trimmed macro, less the four outputs,
from a settled transient (an operating point can hide a dead or unsettled
cell), and the current the macro draws from the bandgap's VBG pin.

Figures:
  isup_ua   VDD current less the four delivered outputs, averaged over the last 20 us
  ivbg_ua   the VBG pin's load, averaged likewise (the architecture allows 4 uA)
"""

from benches.bench import corner, figure, main, trimmed_die, waves

RAMP, STOP, AVERAGE = 10e-6, 200e-6, 20e-6


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    body = [*die.setup(temp, vdd, codes.tc, codes.mag, supply=f"pwl(0 0 {RAMP} {vdd})"),
            ".control", f"tran 0.1u {STOP}"]
    t, ivdd, i0, i1, i2, i3, vpin = waves(
        die, "isupply", body, ["i(vvdd)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)", "v(VBG)"])
    last = t >= STOP - AVERAGE
    drawn = -ivdd[last].mean() - sum(i[last].mean() for i in (i0, i1, i2, i3))
    figure("isup_ua", drawn * 1e6)
    figure("ivbg_ua", (die.vbg - vpin[last].mean()) / die.rbg * 1e6)


if __name__ == "__main__":
    main(run, ["isup_ua"])
