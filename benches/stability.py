"""Bench stability: the OTA loop's gain, broken at the OTA output by a probe
(a zero-volt source between the OTA's output and the mirror gate, and a
current source into the gate; two AC runs), at the trimmed codes and at both
magnitude-code ends.

Figures, one a magnitude code:
  pm_deg            phase margin
  gm_db             gain margin (no -180 crossing in 1 Hz..1 GHz prints 999)
  dc_loop_gain_db   |T| at 1 Hz
  feedback_sign     -1: negative feedback. A positive DC loop gain (the OTA's
                    inputs swapped: the design review's R1) is a circuit
                    failure: pm_deg and gm_db print as nan, and fail.
Then once more at the trimmed codes with RANGE high (the low-power range,
switched at the output cascodes, so the loop should not move):
  pm_low_deg, gm_low_db, dc_loop_gain_low_db
"""

import math

import numpy as np

from benches import measure
from benches.bench import corner, figure, main, trimmed_die, complex_waves

PROBED = ["xdut VDD 0 VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0",
          "+ IOUT0 IOUT1 IOUT2 IOUT3 OTAOUT G iref_core",
          "vprobe OTAOUT G dc 0 ac 1",
          "iprobe 0 G dc 0 ac 0"]


def loop(die, name, tc, mag, vdd, temp, rng=0):
    body = [*die.setup(temp, vdd, tc, mag, rng=str(rng)), *PROBED,
            ".control", "ac dec 20 1 1g", "let bvolt = v(G)",
            "alter vprobe ac = 0", "alter iprobe ac = 1", "ac dec 20 1 1g", "let cprobe = i(vprobe)"]
    f, b, c = complex_waves(die, name, body, ["ac1.bvolt", "cprobe"], dut=False)
    return f.real, measure.loop_gain(b, c)


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    cases = [(mag, 0, "") for mag in (codes.mag, 0, 63)] + [(codes.mag, 1, "_low")]
    for mag, rng, suffix in cases:
        f, t = loop(die, f"loop{suffix}_mag{mag}", codes.tc, mag, vdd, temp, rng)
        figure(f"dc_loop_gain{suffix}_db", 20 * np.log10(abs(t[0])))
        figure("feedback_sign", -1 if t[0].real > 0 else 1)
        if t[0].real <= 0:
            raise measure.CircuitFailure(f"MAG {mag}, RANGE {rng}: positive DC loop gain "
                                         f"({t[0].real:.3g}): positive feedback")
        pm, gm = measure.margins(f, t)
        figure(f"pm{suffix}_deg", pm)
        figure(f"gm{suffix}_db", gm if math.isfinite(gm) else 999)


if __name__ == "__main__":
    main(run, ["pm_deg", "gm_db", "pm_low_deg", "gm_low_db"])
