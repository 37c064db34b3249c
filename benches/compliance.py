"""Bench compliance: each output held by a source swept from 0.3 V to
VDD - 0.5 V while the other three sit at 0.8 V, trimmed codes.

The sweep's step is the nearest to 50 mV that divides the range, so that
its last point is VDD - 0.5 V itself (the design review's T8); a sweep
whose first or last point is not the range's end is a broken bench (exit 1),
never a figure.

Figures:
  change_pct       (max - min) / min of the swept output's current, one a output
  low_change_pct   the same with RANGE high (the low-power range, 5 uA)
"""

import math

from benches import measure
from benches.bench import corner, figure, main, trimmed_die, waves

LOW, HELD, STEP = 0.3, 0.8, 0.05


def sweep(low, top, step):
    """(step, points): the step nearest below `step` that divides low..top."""
    count = max(1, math.ceil((top - low) / step - 1e-9))
    return (top - low) / count, count + 1


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    top = vdd - 0.5
    step, _ = sweep(LOW, top, STEP)
    held = [f"vo{k} IOUT{k} 0 {HELD}" for k in range(4)]
    for rng, name in ((0, "change_pct"), (1, "low_change_pct")):
        for k in range(4):
            body = [*die.setup(temp, vdd, codes.tc, codes.mag, rng=str(rng)), *held,
                    ".control", f"dc vo{k} {LOW} {top:.9g} {step:.12g}"]
            volts, current = waves(die, f"compliance{'_low' * rng}{k}", body, [f"i(vo{k})"],
                                   consumers=False, dc=True)
            measure.check_sweep(volts, LOW, top)
            figure(name, measure.change_pct(current))


if __name__ == "__main__":
    main(run, ["change_pct", "low_change_pct"])
