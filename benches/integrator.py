"""What the integrator's benches share (psrr, noise, enoff, rout, codestep,
pincap; none has a row): the macro's pins as one table, the macro's instance
as benches/dut.spice writes it, and the figures computed from their runs.

Each figure function takes plain numbers (A, V, s, Hz; complex AC values as
ngspice gives them) and raises MeasureError on input it cannot judge (empty,
unequal lengths, non-finite, a sign no circuit of this kind can give), or
CircuitFailure where the circuit did not do what is measured.
"""

import math
import sys
from pathlib import Path

import numpy as np

from benches.measure import CircuitFailure, MeasureError, _finite, _pairs

ROOT = Path(__file__).resolve().parents[1]
DUT = ROOT / "benches" / "dut.spice"

# The macro's digital inputs (architecture, ports of the macro): each is
# driven by the fixture through 1 kOhm from a static CMOS level on VDD.
# RANGE (high = 5 uA an output) is the low-power range's port; a netlist
# whose instance has no RANGE node skips it with a note.
DIGITAL = ("EN", "RANGE", "TC4", "TC3", "TC2", "TC1", "TC0",
           "MAG5", "MAG4", "MAG3", "MAG2", "MAG1", "MAG0")
OUTPUTS = ("IOUT0", "IOUT1", "IOUT2", "IOUT3")


def note(text):
    """A line for the log that is not a figure (stderr: signoff keeps it)."""
    print(f"note: {text}", file=sys.stderr)


def instance(path=DUT):
    """The macro's instance in `path`: (name, [nodes], subcircuit). Comment
    lines are skipped and `+` lines joined; exactly one X line must be there."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise MeasureError(f"cannot read {path} ({e.strerror})") from None
    cards = []
    for line in text.splitlines():
        head = line.strip()
        if not head or head.startswith("*"):
            continue
        if head.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}: a continuation line before any card")
            cards[-1] += " " + head[1:]
        else:
            cards.append(head)
    xs = [c.split() for c in cards if c[:1] in ("x", "X")]
    if len(xs) != 1:
        raise MeasureError(f"{path}: {len(xs)} subcircuit instances, not one")
    words = xs[0]
    if len(words) < 3 or any("=" in w for w in words):
        raise MeasureError(f"{path}: the instance is not understood: {' '.join(words)}")
    return words[0], words[1:-1], words[-1]


def present(pins, nodes):
    """The pins of `pins` that are nodes of the instance; a note for each one
    that is not (RANGE before the low-power range lands)."""
    kept = [p for p in pins if p in nodes]
    for p in pins:
        if p not in nodes:
            note(f"the macro's instance has no {p} port: {p} skipped")
    return kept


def levels(tc, mag, rng=0, en=1):
    """Each digital pin's static level as a share of VDD (0 or 1)."""
    out = {"EN": en, "RANGE": rng}
    out.update({f"TC{k}": (tc >> k) & 1 for k in range(5)})
    out.update({f"MAG{k}": (mag >> k) & 1 for k in range(6)})
    return out


def psrr_db(i_ac, i_dc, v_ac=1.0):
    """PSRR = 20 log10(|i_ac / i_dc| / v_ac), dB re 1/V: the output
    current's relative change per volt of supply (-80 dB: 0.01 %/V). i_ac is
    the output's AC current for the supply's AC amplitude v_ac (V), i_dc its
    DC current (A, sourced, positive)."""
    i = _finite("AC current", i_ac, dtype=complex)
    dc = float(i_dc)
    if not math.isfinite(dc) or dc <= 0:
        raise MeasureError(f"DC current {i_dc!r} is not a positive sourced current")
    if not (math.isfinite(v_ac) and v_ac > 0):
        raise MeasureError(f"supply AC amplitude {v_ac!r} is not positive")
    mag = np.abs(i)
    if np.any(mag <= 0):
        raise MeasureError("AC current: a value is zero")
    return 20 * np.log10(mag / dc / v_ac)


def at_frequency(freqs, values, f):
    """values at f, linear in log10(f); f must lie within the sweep."""
    x, y = _pairs("frequencies", freqs, "values", values)
    if np.any(x <= 0) or np.any(np.diff(x) <= 0):
        raise MeasureError("frequencies: not positive and rising")
    if not (x[0] * (1 - 1e-9) <= f <= x[-1] * (1 + 1e-9)):
        raise MeasureError(f"{f:g} Hz outside the sweep {x[0]:g}..{x[-1]:g} Hz")
    return float(np.interp(math.log10(f), np.log10(x), y))


def worst_high(xs, values):
    """(x, value) at the largest value."""
    x, y = _pairs("x", xs, "values", values)
    k = int(np.argmax(y))
    return float(x[k]), float(y[k])


def band_rms(freqs, density, lo, hi):
    """sqrt of the integral of density**2 from lo to hi (A rms for a density
    in A/sqrt(Hz)); between points the power density follows a power law,
    exact for white and 1/f noise. The band must lie within the sweep."""
    f = _finite("frequencies", freqs)
    d = _finite("density", density)
    if f.shape != d.shape or f.size < 2:
        raise MeasureError("spectrum: fewer than two points, or unequal lengths")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(d <= 0):
        raise MeasureError("spectrum: frequencies not positive and rising, or a density not positive")
    if not (lo < hi and f[0] * (1 - 1e-9) <= lo and hi <= f[-1] * (1 + 1e-9)):
        raise MeasureError(f"band {lo:g}..{hi:g} Hz not within the sweep {f[0]:g}..{f[-1]:g} Hz")
    s = d ** 2
    total = 0.0
    for k in range(f.size - 1):
        a, b = max(f[k], lo), min(f[k + 1], hi)
        if b <= a:
            continue
        slope = math.log(s[k + 1] / s[k]) / math.log(f[k + 1] / f[k])
        sa = s[k] * (a / f[k]) ** slope
        if abs(slope + 1) < 1e-9:
            total += sa * a * math.log(b / a)
        else:
            total += sa * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return math.sqrt(total)


def rout_ohm(i_ac, v_ac=1.0):
    """An output's resistance from its held source's AC current i_ac (the
    source's branch current, into its + terminal, which is the output's
    sourced current) for an AC amplitude v_ac: R = -v_ac / Re(i_ac). A rise
    of the sourced current with voltage is no current source: CircuitFailure."""
    i = complex(_finite("AC current", [i_ac], dtype=complex)[0])
    if i.real >= 0:
        raise CircuitFailure(f"the sourced current does not fall as the output voltage rises "
                             f"(Re i = {i.real:.3g} A/V)")
    return -v_ac / i.real


def capacitance_f(i_ac, freq_hz, v_ac=1.0):
    """A pin's capacitance from its probe source's AC current i_ac (branch
    current into the source's + terminal, so the pin takes -i_ac) at freq_hz:
    C = -Im(i_ac) / (2 pi f v_ac). A pin of CMOS gates is never inductive."""
    i = complex(_finite("AC current", [i_ac], dtype=complex)[0])
    if not (math.isfinite(freq_hz) and freq_hz > 0):
        raise MeasureError(f"frequency {freq_hz!r} is not positive")
    c = -i.imag / (2 * math.pi * freq_hz * v_ac)
    if c <= 0:
        raise MeasureError(f"the pin's reactance is not capacitive (C = {c:.3g} F)")
    return c


def settle_s(times, current, t_step, t_end, window, share=0.1):
    """Settling after a step at t_step, judged up to t_end: the current
    before is the mean over `window` before t_step, the final the mean over
    `window` before t_end; the result is the last instant in t_step..t_end
    with |i - final| above share * |final - before|, less t_step (0 if
    none). (settle, final - before). No step (final equal to before within
    1e-9 relative), or still outside at the window's start: CircuitFailure."""
    t, i = _pairs("times", times, "current", current)
    if np.any(np.diff(t) < 0):
        raise MeasureError("times: not rising")
    if not (t[0] <= t_step - window and t_step < t_end - window and t_end <= t[-1] * (1 + 1e-12)):
        raise MeasureError("the step, its windows and the end do not lie within the transient")
    before = (t >= t_step - window) & (t < t_step)
    after = (t >= t_end - window) & (t <= t_end)
    if before.sum() < 2 or after.sum() < 2:
        raise MeasureError("fewer than two points in a window")
    i0, i1 = i[before].mean(), i[after].mean()
    step = i1 - i0
    if abs(step) <= 1e-9 * abs(i1):
        raise CircuitFailure(f"the code step moved the current by {step:.3g} A: no step")
    stretch = (t >= t_step) & (t <= t_end)
    out = stretch & (np.abs(i - i1) > share * abs(step))
    if not out.any():
        return 0.0, step
    last = float(t[out].max())
    if last >= t_end - window:
        raise CircuitFailure(f"the current is still outside {share:.0%} of the step at "
                             f"{last:.6g} s: not settled by {t_end:.6g} s")
    return last - t_step, step
