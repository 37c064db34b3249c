"""Bench compliance: each output held by a source swept from 0.3 V to
VDD - 0.5 V while the other three sit at 0.8 V, trimmed codes.

Figure:
  change_pct   (max - min) / min of the swept output's current, one a output
"""

from benches import measure
from benches.bench import corner, figure, main, trimmed_die, waves

LOW, HELD, STEP = 0.3, 0.8, 0.05


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    top = vdd - 0.5
    held = [f"vo{k} IOUT{k} 0 {HELD}" for k in range(4)]
    for k in range(4):
        body = [*die.setup(temp, vdd, codes.tc, codes.mag), *held,
                ".control", f"dc vo{k} {LOW} {top:.4f} {STEP}"]
        _, current = waves(die, f"compliance{k}", body, [f"i(vo{k})"], consumers=False)
        figure("change_pct", measure.change_pct(current))


if __name__ == "__main__":
    main(run, ["change_pct"])
