"""Bench isupply: supply current of the trimmed macro, less the four outputs,
in both output ranges, and the outputs' settling after each RANGE edge, from
one transient on the whole netlist (an operating point can hide a dead or
unsettled cell, and the settling needs the capacitances):

  ramp        VDD ramps from 0 V in 10 us, EN high, RANGE low (20 uA)
  RANGE high  at 200 us: RANGE rises (the driver's 1 ns edge), 5 uA an output
  RANGE low   at 300 us: RANGE falls again, 20 uA an output; ends at 400 us

Figures:
  isup_ua          VDD current less the four delivered outputs, averaged over
                   the last 20 us before RANGE rises
  ivbg_ua          the VBG pin's load, averaged likewise (the architecture allows 4 uA)
  isup_low_ua      as isup_ua with RANGE high, over the last 20 us before it falls
  range_settle_us  from each RANGE edge (rising, then falling) until every
                   output is within 1% of its new value (the mean of the last
                   5 us before the next edge), floored at 0
  iout_low_ua      each output's value with RANGE high (that mean), printed

Each output must end each stretch within 20% of its range's nominal (16..24 uA,
4..6 uA), else the bench reports a circuit failure (its figures print as nan).
"""

from benches import measure
from benches.bench import corner, figure, main, trimmed_die, waves
from benches.startup import pwl

RAMP, AVERAGE, FINAL = 10e-6, 20e-6, 5e-6
RISE, FALL, STOP = 200e-6, 300e-6, 400e-6
BANDS = {0: (16e-6, 24e-6), 1: (4e-6, 6e-6)}


def mean(t, signal, end, span):
    window = (t >= end - span) & (t < end)
    if window.sum() < 2:
        raise measure.MeasureError(f"fewer than two samples before {end * 1e6:.6g} us")
    return float(signal[window].mean())


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    body = [*die.setup(temp, vdd, codes.tc, codes.mag, supply=f"pwl(0 0 {RAMP} {vdd})",
                       rng=f"pwl({pwl([(0, 0), (RISE, 1), (FALL, 0)])})"),
            ".control", f"tran 0.1u {STOP}"]
    t, ivdd, *outs, vpin = waves(
        die, "isupply", body, ["i(vvdd)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)", "v(VBG)"])
    for end, name in ((RISE, "isup_ua"), (FALL, "isup_low_ua")):
        drawn = -mean(t, ivdd, end, AVERAGE) - sum(mean(t, i, end, AVERAGE) for i in outs)
        figure(name, drawn * 1e6)
        if name == "isup_ua":
            figure("ivbg_ua", (die.vbg - mean(t, vpin, RISE, AVERAGE)) / die.rbg * 1e6)
    for edge, end, rng in ((RISE, FALL, 1), (FALL, STOP + 1e-12, 0)):
        settle, _ = measure.startup_case(t, outs, edge, edge, end, FINAL, BANDS[rng])
        figure("range_settle_us", settle * 1e6)
    for i in outs:
        figure("iout_low_ua", mean(t, i, FALL, FINAL) * 1e6)


if __name__ == "__main__":
    main(run, ["isup_ua", "isup_low_ua", "range_settle_us"])
