"""Bench startup: the trimmed macro from a supply ramp of {tramp} from 0 V,
then EN low and high again, in one transient at the corner.

Figure, twice (the ramp, then the enable):
  tstart_us   the last instant any output lies outside +-1% of its final
              value, less the instant VDD reaches 1.62 V (or EN rises),
              floored at 0 (the design review's R7)

It is a circuit failure (the figure prints as nan) unless every output ends the ramp and the
enable within 19.4..20.6 uA and lies below 0.2 uA before EN rises again: a
macro that never restarts, or that EN never turns off, fails.
"""

import os

import numpy as np

from benches import measure
from benches.bench import corner, figure, main, trimmed_die, waves

SETTLE = 150e-6      # after each start, before the final value is taken
OFF = 30e-6          # EN low
FINAL = 5e-6         # the final value is the mean of this last stretch
BAND = (19.4e-6, 20.6e-6)
OFF_MAX = 0.2e-6
VDD_MIN = 1.62


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    tramp = seconds(os.environ["SIGNOFF_TRAMP"])
    t_off = tramp + SETTLE
    t_on = t_off + OFF
    stop = t_on + SETTLE
    body = [*die.setup(temp, vdd, codes.tc, codes.mag, supply=f"pwl(0 0 {tramp:.6g} {vdd})",
                       enable=f"pwl(0 1 {t_off:.6g} 1 {t_off + 1e-9:.6g} 0 {t_on:.6g} 0 {t_on + 1e-9:.6g} 1)"),
            ".control", f"tran 20n {stop:.6g} 0 50n uic"]
    t, supply, *outs = waves(die, "startup", body, ["v(VDD)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)"])
    ramp, off, on = t < t_off, (t >= t_on - FINAL) & (t < t_on), t >= t_on

    def finals(window_end):
        stretch = (t >= window_end - FINAL) & (t < window_end)
        return [float(o[stretch].mean()) for o in outs]

    after_ramp = finals(t_off)
    measure.check_band("after the ramp", after_ramp, *BAND)
    measure.check_off("EN low", [o[off] for o in outs], OFF_MAX)
    after_enable = finals(stop + 1e-12)
    measure.check_band("after the enable", after_enable, *BAND)
    t_supply = measure.first_crossing_s(t, supply, min(VDD_MIN, vdd) * (1 - 1e-6))
    figure("tstart_us", 1e6 * measure.tstart_s(t[ramp], [o[ramp] for o in outs], t_supply, after_ramp))
    figure("tstart_us", 1e6 * measure.tstart_s(t[on], [o[on] for o in outs], t_on, after_enable))


if __name__ == "__main__":
    main(run, ["tstart_us"])
