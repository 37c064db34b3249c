"""The specification's figures, computed from readings of the macro.

Each function takes plain numbers (currents in A, temperatures in C, volts,
seconds) and raises MeasureError on input it cannot judge: empty, unequal
lengths, non-finite values, a grid point missing. A figure is never made up
from a partial input.
"""

import math

import numpy as np

TARGET_A = 20e-6     # the specification's output current
T_REF_C = 25.0       # the box TC is referred to the current at 25 C


class MeasureError(ValueError):
    """Input that no figure can honestly be computed from: a broken bench."""


class CircuitFailure(Exception):
    """The circuit did not do what is measured (never settled, positive
    feedback, no unity crossing): a failed figure, not a broken bench."""


def _finite(name, values, dtype=float):
    """values as an array of dtype (float, or complex for AC values); empty
    or non-finite input is a MeasureError."""
    array = np.asarray(values, dtype=dtype)
    if array.size == 0:
        raise MeasureError(f"{name}: no values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: a value is not finite")
    return array


def _pairs(xname, xs, yname, ys):
    x, y = _finite(xname, xs), _finite(yname, ys)
    if x.shape != y.shape:
        raise MeasureError(f"{xname} and {yname} differ in length ({x.size} and {y.size})")
    return x, y


def box_tc_ppm(temps_c, currents_a):
    """Box TC: (max - min) / (I(25 C) * (Tmax - Tmin)), in ppm/C.

    The grid must hold 25 C and span a range; one supply and one output."""
    t, i = _pairs("temperatures", temps_c, "currents", currents_a)
    if len(set(t.tolist())) != t.size:
        raise MeasureError("temperatures: a temperature appears twice")
    if T_REF_C not in t:
        raise MeasureError("temperatures: the grid has no 25 C point")
    span = t.max() - t.min()
    if span <= 0:
        raise MeasureError("temperatures: no span")
    i25 = i[t == T_REF_C][0]
    if i25 <= 0:
        raise MeasureError("currents: the 25 C current is not positive")
    return float((i.max() - i.min()) / (i25 * span) * 1e6)


def endpoint_tc_ppm(temps_c, currents_a):
    """End-point TC: (I(Tmax) - I(Tmin)) / (I(25 C) * (Tmax - Tmin)), signed, in ppm/C."""
    t, i = _pairs("temperatures", temps_c, "currents", currents_a)
    if T_REF_C not in t:
        raise MeasureError("temperatures: the grid has no 25 C point")
    lo, hi = int(np.argmin(t)), int(np.argmax(t))
    if t[hi] == t[lo]:
        raise MeasureError("temperatures: no span")
    i25 = i[t == T_REF_C][0]
    return float((i[hi] - i[lo]) / (i25 * (t[hi] - t[lo])) * 1e6)


def error_pct(currents_a, target_a=TARGET_A):
    """Worst |I / target - 1| over every reading, in %."""
    i = _finite("currents", currents_a)
    return float(np.max(np.abs(i / target_a - 1.0)) * 100.0)


def linereg_pct_per_v(vdds, currents_a):
    """|I(Vmax) - I(Vmin)| / I(Vmid) / (Vmax - Vmin), in %/V.

    Vmid is the supply nearest the middle of the range (1.8 V of 1.62..1.98 V)."""
    v, i = _pairs("supplies", vdds, "currents", currents_a)
    if v.size < 2 or v.max() == v.min():
        raise MeasureError("supplies: fewer than two distinct supplies")
    lo, hi = int(np.argmin(v)), int(np.argmax(v))
    mid = int(np.argmin(np.abs(v - (v.max() + v.min()) / 2)))
    return float(abs(i[hi] - i[lo]) / i[mid] / (v[hi] - v[lo]) * 100.0)


def code_steps_pct(currents_a):
    """Relative step from each code to the next, (I[k+1] - I[k]) / I[k], in %, codes in order."""
    i = _finite("currents", currents_a)
    if i.size < 2:
        raise MeasureError("currents: fewer than two codes")
    if np.any(i <= 0):
        raise MeasureError("currents: a current is not positive")
    return (np.diff(i) / i[:-1] * 100.0).tolist()


def change_pct(currents_a):
    """Output current change over a compliance sweep: (max - min) / min, in %."""
    i = _finite("currents", currents_a)
    if np.any(i <= 0):
        raise MeasureError("currents: a current is not positive")
    return float((i.max() - i.min()) / i.min() * 100.0)


def tc_slope_ppm(i25_a, i85_a):
    """The 25..85 C TC of one code: (I85 - I25) / (I25 * 60 K), in ppm/C."""
    i25, i85 = _finite("25 C current", [i25_a])[0], _finite("85 C current", [i85_a])[0]
    if i25 <= 0:
        raise MeasureError("25 C current: not positive")
    return float((i85 - i25) / (i25 * 60.0) * 1e6)


def tstart_s(times_s, signals_a, t0_s, finals_a, tol=0.01):
    """Start-up time: the last instant any signal lies outside +-tol of its final
    value, less t0 (VDD reaching 1.62 V, or EN rising), floored at 0.

    Only samples from t0 on are judged. A signal still outside its band at the
    last sample never settled: a circuit failure, not a figure."""
    t = _finite("times", times_s)
    if np.any(np.diff(t) < 0):
        raise MeasureError("times: not in order")
    window = t >= t0_s
    if window.sum() < 2:
        raise MeasureError("times: fewer than two samples after t0")
    last_out = -math.inf
    for k, (signal, final) in enumerate(zip(signals_a, finals_a)):
        s = _finite(f"signal {k}", signal)
        if s.shape != t.shape:
            raise MeasureError(f"signal {k}: length differs from the times")
        if not final > 0:
            raise MeasureError(f"signal {k}: final value is not positive")
        outside = window & (np.abs(s - final) > tol * final)
        if outside[-1]:
            raise CircuitFailure(f"signal {k}: still outside +-{tol:.0%} of its final value at the end")
        if outside.any():
            last_out = max(last_out, float(t[outside][-1]))
    return max(0.0, last_out - t0_s) if last_out > -math.inf else 0.0


def peak_a(signals_a):
    """Each signal's peak: its largest value (A, sourced positive), one a
    signal. A dip below zero is not a peak: a reading of the wrong sign
    gives the negative of its smallest value, never its size."""
    peaks = [float(_finite(f"signal {k}", s).max()) for k, s in enumerate(signals_a)]
    if not peaks:
        raise MeasureError("signals: none")
    return peaks


def startup_case(times_s, signals_a, start_s, event_s, end_s, final_s, band_a, tol=0.01):
    """One start-up case of a transient: the samples from start_s to end_s
    (the case's own stretch, from the edge that begins it to the next one).

    Each signal's final value is its mean over the last final_s of the
    stretch and must lie within band_a (low, high), else a circuit failure.
    tstart (tstart_s) counts from event_s, the case's own event (VDD
    reaching 1.62 V, EN rising, VBG arriving), which need not be the start
    of the stretch: a case that waits for VBG after EN is judged from VBG.
    The peaks (peak_a) cover the whole stretch, the wait included.
    Returns (tstart in s, [peak of each signal in A])."""
    t = _finite("times", times_s)
    if not start_s <= event_s < end_s:
        raise MeasureError(f"case: the event at {event_s:g} s lies outside its stretch "
                           f"{start_s:g}..{end_s:g} s")
    if not 0 < final_s < end_s - event_s:
        raise MeasureError(f"case: the final stretch {final_s:g} s does not fit after the event")
    stretch = (t >= start_s) & (t < end_s)
    tail = stretch & (t >= end_s - final_s)
    if tail.sum() < 2:
        raise MeasureError("case: fewer than two samples in its final stretch")
    signals = []
    for k, signal in enumerate(signals_a):
        s = _finite(f"signal {k}", signal)
        if s.shape != t.shape:
            raise MeasureError(f"signal {k}: length differs from the times")
        signals.append(s)
    if not signals:
        raise MeasureError("case: no signals")
    finals = [float(s[tail].mean()) for s in signals]
    check_band("the case's end", finals, *band_a)
    tstart = tstart_s(t[stretch], [s[stretch] for s in signals], event_s, finals, tol)
    return tstart, peak_a([s[stretch] for s in signals])


def check_sweep(values_v, first_v, last_v, tol_v=1e-6):
    """A DC sweep's points must run upward from first_v and end at last_v,
    each within tol_v (1 uV: ngspice prints nine digits), else the sweep did
    not cover the range asked and no figure may come of it (MeasureError)."""
    v = _finite("sweep points", values_v)
    if v.size < 2:
        raise MeasureError("sweep points: fewer than two")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("sweep points: not rising")
    if abs(v[0] - first_v) > tol_v:
        raise MeasureError(f"sweep points: the first is {v[0]:.9g} V, not {first_v:.9g} V")
    if abs(v[-1] - last_v) > tol_v:
        raise MeasureError(f"sweep points: the last is {v[-1]:.9g} V, not {last_v:.9g} V")


def check_band(what, finals_a, low_a, high_a):
    """Every output's final value lies within low..high (A): a macro that
    never restarted (outputs at leakage) or runs away fails here, though its
    outputs are settled."""
    for k, value in enumerate(_finite(f"{what} finals", finals_a)):
        if not low_a <= value <= high_a:
            raise CircuitFailure(f"{what}: IOUT{k} ends at {value * 1e6:.3f} uA, "
                                 f"outside {low_a * 1e6:g}..{high_a * 1e6:g} uA")


def check_off(what, currents_a, limit_a):
    """Every output lies below limit (A) over the stretch given, one array an
    output: a macro that EN does not turn off fails here."""
    for k, values in enumerate(currents_a):
        worst = float(np.max(np.abs(_finite(f"{what} IOUT{k}", values))))
        if worst >= limit_a:
            raise CircuitFailure(f"{what}: IOUT{k} still carries {worst * 1e6:.3f} uA "
                                 f"(at most {limit_a * 1e6:g} uA)")


def first_crossing_s(times_s, values, level):
    """The first instant a rising waveform reaches level (linear between samples)."""
    t, v = _pairs("times", times_s, "values", values)
    above = np.nonzero(v >= level)[0]
    if above.size == 0:
        raise MeasureError(f"the waveform never reaches {level:g}")
    k = int(above[0])
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))


def loop_gain(v_driven_run1, i_probe_run2):
    """Loop gain T(f) from two injections at one break point (Middlebrook's
    double injection, the form that Tian's probe uses).

    The probe is a zero-volt source V with + on the driving side (the OTA's
    output) and - on the driven side x (the mirror gate), and an AC current
    source from ground into x. Run 1: V carries AC 1 V, the current source 0;
    B = v(x). Run 2: the current source carries AC 1 A, V 0; C = i(V), the
    current through V from its + to its - terminal.
        Tv = -v(driver) / v(x) = -(B + 1) / B
        Ti = -i(from driver) / i(into x's side) = -C / (1 + C)
        T  = (Tv Ti - 1) / (Tv + Ti + 2) = (C - B) / (B - C - 1)
    A negative-feedback loop has T > 0 at DC."""
    b = np.asarray(v_driven_run1, dtype=complex)
    c = np.asarray(i_probe_run2, dtype=complex)
    if b.shape != c.shape or b.size == 0:
        raise MeasureError("loop-gain runs differ in length or are empty")
    if not (np.all(np.isfinite(b)) and np.all(np.isfinite(c))):
        raise MeasureError("loop-gain runs: a value is not finite")
    return (c - b) / (b - c - 1)


def margins(freqs_hz, loop):
    """Phase margin (deg) and gain margin (dB) of a loop gain T(f), T > 0 at DC.

    Phase margin: 180 + phase of T at the first unity crossing, with the phase
    unwrapped from its DC value. Gain margin: -|T| in dB where the phase first
    reaches -180; +inf if it never does within the sweep. A loop that never
    crosses unity, or is positive at DC, is a circuit failure."""
    f = _finite("frequencies", freqs_hz)
    t = np.asarray(loop, dtype=complex)
    if t.shape != f.shape or f.size < 3:
        raise MeasureError("loop gain and frequencies differ in length")
    if t[0].real <= 0:
        raise CircuitFailure("the loop gain is not positive at DC: positive feedback")
    mag = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * round(phase[0] / 360)
    below = np.nonzero(mag < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise CircuitFailure("the loop gain does not cross 0 dB inside the sweep")
    k = int(below[0])
    w = mag[k - 1] / (mag[k - 1] - mag[k])
    pm = 180 + phase[k - 1] + w * (phase[k] - phase[k - 1])
    past = np.nonzero(phase <= -180)[0]
    if past.size == 0:
        gm = math.inf
    else:
        j = int(past[0])
        if j == 0:
            raise MeasureError("the phase starts at -180")
        w = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
        gm = -(mag[j - 1] + w * (mag[j] - mag[j - 1]))
    return float(pm), float(gm)
