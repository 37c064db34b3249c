"""Bench startup: the trimmed macro in one transient at the corner, three
cases one after another, each with its own event:

  ramp     VDD ramps from 0 V in {tramp}, EN high (it follows VDD) and the
           bench bandgap following VDD until it regulates (benches/
           fixture.spice); event: VDD reaching 1.62 V
  enable   EN low, then high again, the bandgap running; event: EN rising
  late VBG EN and the bandgap low together, then EN high while the bandgap
           stays dead (VF near 0, the slew boost holding the outputs) and
           VBG arriving 20 us later; event: VBG arriving (the bandgap's
           ready edge; its own 1 us start-up counts in the figure)

Figures, in that order, for each case:
  tstart_us   the last instant any output lies outside +-1% of its final
              value, less the case's event, floored at 0 (the design
              review's R7); the row reads every one, so the worst case
  ipeak_ua    each output's peak current over the case's whole stretch,
              from the edge that begins it (the wait for VBG included),
              IOUT0..3 in order; printed, no row

The transient's largest step is TMAX_S (200 ns), the resolution of tstart_us;
its truncation-error control takes shorter steps at every edge.

It is a circuit failure (tstart_us prints as nan) unless every output ends
each case within 19.4..20.6 uA and lies below 0.2 uA before EN rises again:
a macro that never restarts, or that EN never turns off, fails.
"""

import os

from benches import measure
from benches.bench import corner, figure, main, trimmed_die, waves

SETTLE = 150e-6      # after each case's event, before the next case
OFF = 30e-6          # EN low
VBG_LATE = 20e-6     # the late case: VBG arrives this long after EN rises
FINAL = 5e-6         # the final value is the mean of this last stretch
EDGE = 1e-9          # every control edge
TMAX_S = 200e-9      # the transient's largest step, and so the figures' resolution
BAND = (19.4e-6, 20.6e-6)
OFF_MAX = 0.2e-6
VDD_MIN = 1.62


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def pwl(points):
    """A step waveform from (time, level) corners, each step EDGE long."""
    out = [f"0 {points[0][1]}"]
    for (t, level), (_, before) in zip(points[1:], points[:-1]):
        out += [f"{t:.9g} {before}", f"{t + EDGE:.9g} {level}"]
    return " ".join(out)


def run():
    die, codes = trimmed_die()
    vdd, temp = corner()
    tramp = seconds(os.environ["SIGNOFF_TRAMP"])
    off1 = tramp + SETTLE          # end of the ramp case: EN low
    on1 = off1 + OFF               # the enable case: EN high
    off2 = on1 + SETTLE            # EN and the bandgap low
    on2 = off2 + OFF               # the late case: EN high, the bandgap dead
    vbg_on = on2 + VBG_LATE        # VBG arrives
    stop = vbg_on + SETTLE
    enable = pwl([(0, 1), (off1, 0), (on1, 1), (off2, 0), (on2, 1)])
    ready = pwl([(0, 1), (off2, 0), (vbg_on, 1)])
    body = [*die.setup(temp, vdd, codes.tc, codes.mag, supply=f"pwl(0 0 {tramp:.6g} {vdd})",
                       enable=f"pwl({enable})"),
            ".control", f"alter @vbgrdy[pwl] = [ {ready} ]", f"tran 50n {stop:.9g} 0 {TMAX_S:g} uic"]
    t, supply, bgs, *outs = waves(die, "startup", body,
                                  ["v(VDD)", "v(BGS)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)"])
    # the bench's own bandgap must be dead when EN rises in the late case
    dead = (t >= on2) & (t < vbg_on)
    if not dead.any() or bgs[dead].max() > 0.01 * die.vbg:
        raise measure.MeasureError("the bench bandgap is not dead while it waits for VBG "
                                   f"({bgs[dead].max() if dead.any() else 'no samples'} V)")
    for start, end in ((off1, on1), (off2, on2)):
        low = (t >= end - FINAL) & (t < end)
        measure.check_off(f"EN low before {end * 1e6:.6g} us", [o[low] for o in outs], OFF_MAX)
    t_supply = measure.first_crossing_s(t, supply, min(VDD_MIN, vdd) * (1 - 1e-6))
    for start, event, end in ((0.0, t_supply, off1), (on1, on1, off2), (on2, vbg_on, stop + 1e-12)):
        tstart, peaks = measure.startup_case(t, outs, start, event, end, FINAL, BAND)
        figure("tstart_us", 1e6 * tstart)
        for peak in peaks:
            figure("ipeak_ua", 1e6 * peak)


if __name__ == "__main__":
    main(run, ["tstart_us"])
