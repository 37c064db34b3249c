"""The design's trim target: the 25..85 C slope at which the trimmed current's
parabola has its least box TC over -40..85 C.

After the production trim the current is a parabola in temperature,
    I(T) = I0 (1 + a x + b x^2),   x = T - T_REF  (T_REF = 25 C),
with its vertex at x_v = -a / (2 b). Over T_LO..T_HI (span L = 125 K) the
box, max - min, of a parabola is least when its vertex sits at the range's
centre T_C = (T_LO + T_HI) / 2 = 22.5 C, where both ends stand equally far
from it (the same figure that balances the two ends, I(T_LO) = I(T_HI)):
    box = |b| (L / 2)^2,   box TC = box / L = |b| L / 4.
There a = -2 b (T_C - T_REF). The procedure reads the slope over
T_REF..T_HOT (25..85 C):
    s = (I(T_HOT) - I(T_REF)) / ((T_HOT - T_REF) I(T_REF)) = a + b (T_HOT - T_REF),
so the target slope is
    s* = b (T_HOT - T_REF - 2 (T_C - T_REF)) = b (T_HOT + T_REF - T_LO - T_HI) = 65 K * b.
The specification's zero slope (a = -60 K b) puts the vertex at 55 C instead
and leaves box TC = |b| (55 + 40 K)^2 / L, 2.3 times the least.

b is the model's (model.equations.solve) for the nominal die of a corner's
fit, trimmed through an ideal tester, IOUT0 at 1.8 V over the grid's
temperatures, fitted by least squares. b grows with the TC code, so it is
taken at the code that the target itself picks (design_target: from the
specification's code, trimmed again to 65 K * b until the code repeats).
"""

import math

import numpy as np

from model.dies import ModelTester
from model.equations import ModelError, solve
from trim.procedure import T_COLD, T_HOT, VDD_TRIM, run_trim

T_LO, T_HI = -40.0, 85.0       # the specification's temperature range, C


def _range(t_lo, t_hi, t_ref, t_hot):
    values = (t_lo, t_hi, t_ref, t_hot)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ModelError(f"temperatures {values} are not finite numbers")
    if not t_lo < t_hi or not t_ref < t_hot:
        raise ModelError(f"temperatures {values}: need t_lo < t_hi and t_ref < t_hot")


def target_slope(b, t_lo=T_LO, t_hi=T_HI, t_ref=T_COLD, t_hot=T_HOT):
    """The T_REF..T_HOT slope (per K) that puts the vertex of a parabola of
    curvature b (per K^2, relative to I(T_REF)) at the centre of t_lo..t_hi:
    b (t_hot + t_ref - t_lo - t_hi)."""
    if not isinstance(b, (int, float)) or not math.isfinite(b):
        raise ModelError(f"curvature {b!r} is not a finite number")
    _range(t_lo, t_hi, t_ref, t_hot)
    return b * (t_hot + t_ref - t_lo - t_hi)


def box_tc(a, b, t_lo=T_LO, t_hi=T_HI, t_ref=T_COLD):
    """Box TC (per K) of 1 + a x + b x^2 over t_lo..t_hi, x = T - t_ref:
    (max - min) / (t_hi - t_lo), I(t_ref) = 1."""
    _range(t_lo, t_hi, t_ref, t_ref + 1.0)
    f = lambda x: a * x + b * x * x
    xs = [t_lo - t_ref, t_hi - t_ref]
    if b != 0:
        xv = -a / (2.0 * b)
        if xs[0] < xv < xs[1]:
            xs.append(xv)
    values = [f(x) for x in xs]
    return (max(values) - min(values)) / (t_hi - t_lo)


def fit_parabola(temps, currents, t_ref=T_COLD):
    """(i0, a, b) of I = i0 (1 + a x + b x^2), x = T - t_ref, least squares
    through (temp, current) points: at least three distinct temperatures,
    finite positive currents."""
    try:
        t = np.asarray(temps, float)
        i = np.asarray(currents, float)
    except (TypeError, ValueError):
        raise ModelError("temperatures and currents must be numbers") from None
    if t.ndim != 1 or i.shape != t.shape:
        raise ModelError(f"{t.size} temperatures for {i.size} currents")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ModelError("temperatures and currents must be finite")
    if len(set(t.tolist())) < 3:
        raise ModelError("a parabola needs at least three distinct temperatures")
    if np.any(i <= 0):
        raise ModelError("currents must be positive")
    x = t - t_ref
    c2, c1, c0 = np.polyfit(x, i, 2)
    return float(c0), float(c1 / c0), float(c2 / c0)


def curvature_at(nominal, temps, order, target_ppm):
    """(Codes, i0, a, b) of the nominal die trimmed to target_ppm (ideal
    tester), IOUT0 at the trim's supply over temps fitted by a parabola."""
    codes, _ = run_trim(ModelTester(nominal, np.random.default_rng(0)).current, order,
                        target_ppm=target_ppm)
    currents = [solve(nominal, t, VDD_TRIM, codes.tc, codes.mag).iout[0] for t in temps]
    return (codes, *fit_parabola(temps, currents))


def design_target(nominal, temps, order="A"):
    """The design's target from a corner's fitted nominal Params.

    The curvature grows with the TC code (1.22 ppm/K^2 at tt's code 15, 1.34
    at 22), so b is taken where the target puts the code: starting from the
    specification's procedure (target 0), s = 65 K * b(code), the nominal die
    trimmed again to s, until its code repeats. Returns a dict: target (per
    K) and its a, b, vertex_c, tc, mag at the last code; box_zero and
    box_target, the parabola's box TC (per K) at the procedure's zero slope
    and at the target with that b; first_target and first_b, the figure from
    the specification's code alone (the first step); steps, the codes
    visited."""
    target, seen, first = 0.0, [], None
    while True:
        codes, _, a, b = curvature_at(nominal, temps, order, target * 1e6)
        if codes.tc in seen:
            break
        seen.append(codes.tc)
        target = target_slope(b)
        first = first or (target, b)
    a_target = target - b * (T_HOT - T_COLD)
    return {"target": target, "a": a, "b": b,
            "vertex_c": T_COLD - a / (2.0 * b) if b else math.nan,
            "box_zero": box_tc(-b * (T_HOT - T_COLD), b), "box_target": box_tc(a_target, b),
            "tc": codes.tc, "mag": codes.mag, "first_target": first[0], "first_b": first[1],
            "steps": tuple(seen)}
